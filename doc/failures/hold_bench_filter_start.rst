Hold figure depended on the start of the bias filters
=====================================================

At ss_cold the hold testbench gave 29.1 nA and 35.1 nA for two extracted netlists of the same
si_memory layout that differ only in the order of their elements
(``signoff run signoff/si_memory.toml``, extracted).

The operating point at ss_cold is found only by gmin stepping, and the path that it takes
depends on that order.
The two runs started Vref at 0.473 V and 0.431 V and VCP at 0.308 V and 0.286 V.
These filtered nodes, whose time constants are well above 1 us, drifted over the 5 us of the run
without settling, and VS ended 13 mV apart.
With both nodes started near their settled values (``.ic v(vref)=0.447 v(vcp)=0.3003`` in a
hand-run copy of the deck), both orders gave 32.6 nA, and the schematic without wire loads gave
28.3 nA.

A later netlist of the same circuit, with the routing gates and capacitors moved, did not reach an
operating point at ss_cold at all ("timestep too small"), so the row had no value there.

No fix is made in the testbench yet.
It needs a start that does not depend on the solver, for example initial conditions on the filter
nodes taken from a settled run, or a longer run before the first step.
Until then the figure at ss_cold is uncertain by several nanoamperes.
