Model bench operating points at ss_cold
=======================================

Over eight mismatch samples at ss_cold the model bench stopped in six. In all six the dc sweeps found no
operating point at their first point, 2.5 to 6.5 uA of held current, where memory A took about 1 uA
(gmin and source stepping failed, then the transient fallback stopped on the bias loop's nodes iref and
vfbc). In one of them the transient then found no initial point either. At tt one sample stopped in the
same way until memory B's gates, which float at dc, were held through 1 ohm to a source that the
transient replaces by 1e15 ohm.

Each sweep now starts in the middle of the memory range, at the held current of the operating point that
converges, and runs down and then up. The transient starts with the clock high, so that both comparators
start in reset rather than in a latch with its inputs near the trip point. Learned nodesets for the
bias loop did not help. All eight samples then ran at ss_cold with no failed stepping.
