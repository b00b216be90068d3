Comparator thresholds moved by the bias cell's NMOS feeds
=========================================================

In the whole circuit at typical (adc16) the conversion of 6.28 uA, taken after a conversion whose
unused last residue was held at x = 8.2 uA, read its first digit as 1 instead of 2, and the code came
out 95 against 100 at both tt and ff_hot. The stage benches had read every digit right.

The comparator thresholds are PMOS copies of the doubler's threshold reference, which is fed from the
bias cell's IBN1 output. That output sourced 4.46 uA instead of 4 uA, because its PMOS mirror was not
cascoded, so both thresholds sat 11 % high: about x = 4 uA and 6.3 uA instead of 3 and 5 uA. The upper
one left the 1 uA that the redundancy tolerates, and a held x of 6.28 uA sat on it. The stage benches
fed the doubler from an ideal 4 uA source, so they could not see the error.

The bias cell's IBN outputs are now cascoded and fed from a cascoded copy of the reference sink
(the note "Bias source currents 12 % high"), so every threshold follows IREF.
