PMOS cascode bias at ff_hot
===========================

At ff_hot each switched digit source delivered about 12 nA more than 4 uA, and the standing source
about 24 nA more than 8 uA, while the sources matched at typical.

The diode that sets the PMOS cascode line (0.5 um by 2 um at 4 uA) ran in strong inversion and put the
line 0.88 V under VDDA at ff_hot. The cascode of the reference diode on IBP was then left with 73 mV of
drain-source voltage and its main device had 55 mV less drain-source voltage than the copies.

The diode is now 1 um by 2 um, which leaves 0.2 V to 0.25 V on each main PMOS device and on the
cascode of the reference diode at every corner. The digit-dependent part of the static residue error
fell to under 2 nA at ff_hot. An offset of about 17 nA remains there, because the cascode drains of
the copies sit 0.2 V to 0.4 V below the reference diode's and the 2 um cascodes pass about 5 mV of that
to the main devices.
