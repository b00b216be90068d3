PMOS cascode bias at ff_hot
===========================

At ff_hot each switched digit source delivered about 12 nA more than 4 uA, and the standing source
about 24 nA more than 8 uA, while the sources matched at typical.

The diode that sets the PMOS cascode line (0.5 um by 2 um at 4 uA) ran in strong inversion and put the
line 0.88 V under VDDA at ff_hot. The cascode of the reference diode on IBP was then left with 73 mV of
drain-source voltage and its main device had 55 mV less drain-source voltage than the copies.

The diode is now 2 um by 2 um, which puts the line about one and a half source gate-source voltages
under VDDA at every corner. The digit-dependent part of the residue error fell to about 10 nA per
digit at ff_hot. A MIM capacitor from the line to VDDA also holds it against the residue node's swing
when the sampling memory joins.
