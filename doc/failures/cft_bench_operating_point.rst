Feedthrough bench without an operating point at ss_cold
=======================================================

After the doubler's output units and standing source were resized, the cft bench found no operating
point at ss_cold (signoff sim signoff/lansi.toml cft, si_memory extracted). ngspice stopped with a time
step too small at node iref, first in the reference run with the follower gate tied to Vref and then,
with other start levels, in the first operating point as well.

The held gates have no DC path while the memory holds at time zero, so the bench sets them with .ic. The
memory gate started at a fixed 0.6 V, and a scan of the first operating point over start levels showed
that it converged at ss_cold only below 0.55 V or above 0.62 V, and in one mismatch sample at tt only
above 0.62 V. A start at VDDA less 0.64 V, as in the hold bench, failed in that sample.

The memory gate now starts at 0.68 V, in the middle of the levels (0.64 to 0.72 V) at which the first
operating point converged at the three corners and in the eight mismatch samples at tt, and the follower
gate moves to the Vref that this operating point finds, as before. The three corners then run (cft
reduction 89.1 % at tt, 86.4 % at ss_cold and 90.4 % at ff_hot), but mismatch sample 5 at tt still finds
no operating point in its later runs, again at node iref, so the mismatch row has seven figures. Starting
both gates at the Vref of the first operating point failed in sample 6 instead, so the start of the held
gates remains fragile. The bias loop's start at node iref is the next thing to look at.
