Residue settling at ff_hot
==========================

At ff_hot the residue was still 25 nA off 115 ns after the digit changed from 0 to 2 (0.3 nA at
typical, 0.1 nA at ss_cold).

Steering the digit sources moves their cascode sources, and the kick reaches the PMOS cascode gate
line, whose diode (0.5 um by 2 um at 4 uA) needs about 60 ns to recover over roughly 1 pF.

Not yet mended. A lower-impedance cascode bias, or a dump node held near the residue voltage, would
remove the kick.
