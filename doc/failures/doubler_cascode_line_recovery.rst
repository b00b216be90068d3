Residue settling at ff_hot
==========================

At ff_hot the residue was still 25 nA off 115 ns after the digit changed from 0 to 2 (0.3 nA at
typical, 0.1 nA at ss_cold).

Steering the digit sources moves their cascode sources, and the residue node swings by up to 0.5 V
when the sampling memory joins. Both kicks reach the PMOS cascode gate line through the cascodes'
gate capacitance, and the line's diode (0.5 um by 2 um at 4 uA) needed about 60 ns to recover.

The line now has a 0.6 pF MIM capacitor to VDDA, which it follows, and a wider diode (1 um by 2 um).
The same testbench leaves 4.4 nA at ff_hot (0.8 nA at typical, 0.3 nA at ss_cold). A dump node held near the residue voltage was tried and
changed nothing measurable in the stage testbench, so it was not kept. The part that is left comes
from the residue node itself, whose error 113 ns after the join is largest when the previous digit
was 2 and the new one is 0.
