Doubler cascode bias fixed against the current range
=====================================================

With the input units wired as a low-voltage cascode diode (main gates on HIN, cascodes on one fixed
bias), the 1:2 ratio drifted by 2 to 5 % at a held current of 2 uA while it was close at 14 uA, and no
single bias voltage served both ends.

HIN swings by the change in gate-source voltage plus the change in the degeneration drop (about
0.25 V from 2 to 14 uA), while the cascode source only moves by the cascode's own gate-source change.
At low current the input cascode falls into triode, its main device then sits at a lower drain voltage
than the output units, and the halo devices' output conductance turns that difference into a ratio
error.

The cascode gate is now taken 50 mV above HIN through a 25 kohm rppd fed with 2 uA, so the main
devices keep matching drain voltages over the range. The 2 uA also enters HIN and is returned twice
by the standing source on the residue node.
