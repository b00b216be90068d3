Doubler output resistance
=========================

Moving the residue node from 0.5 V to 0.6 V changed the doubled current by 67 nA at 28 uA at typical
(57 nA at ss_cold, 83 nA at ff_hot). In the stage testbench the residue error followed the residue
voltage, so it moved with both the held current and the digit (about 10 nA for every millivolt between
the input and output drains of the main devices).

The main devices work at about 0.15 V to 0.25 V of drain voltage, where their output conductance is
high, and the 0.5 um cascodes that settling requires have little gain.

The output cascodes are now regulated. An amplifier holds the common drain of the four output units
at the drain voltage of the input units, and the same shift in the residue voltage moves the doubled
current by 7 nA instead of 67 nA (ratio testbench, typical).
