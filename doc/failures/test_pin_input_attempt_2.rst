Test pin against IIN, second attempt: a stiff reference
=======================================================

VREF was made stiff so that it would not climb while memory A samples. The reference replica in the bias
cell was scaled to four times its current (16 uA, 5.8 kohm, a replica twice the size of M3) and the 1 Mohm
filter resistor was left out, so that VREF is the replica's own node with the 3 pF capacitor on it. The
test mirror was as fixed in the note "Test pin on the whole circuit".

VREF then stayed at its DC level through the run (0.6047 V at the start and at the freeze, tt), but
the reading against IIN was still 3.11 % at tt, 2.58 % at ss_cold and 2.83 % at ff_hot at 1 uA
(testfreeze, si_memory extracted), with 19 nA (tt) and 18 nA (ff_hot) still drawn by the pin's 2.3 pF
at the sample. With the replica unchanged and only the filter resistor left out (31 kohm of replica
impedance against 3 pF) the reading was 5.24 % at tt and 5.84 % at ff_hot, because VREF then recovers
from each closing of S2 with about 90 ns, which lands inside the sample.

Cause of what remains. At the start of cycle 0 memory A's current changes from the residue that it held
to J + IIN, and VS drops by about 20 mV and recovers with about 45 ns, still climbing by 4 mV per us at
the opening, while memory A's current falls back from an overshoot. The pin follows VS through the
diode-connected memory. The change was taken out, because it costs 12 uA and leaves the row missed.
