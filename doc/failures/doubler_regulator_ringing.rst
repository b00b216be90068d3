Ringing of the cascode regulators
=================================

The first regulators rang after the sampling memory joined the residue node. The output drains swung
by 15 mV with a period of about 50 ns, and the residue was off by up to 950 nA 40 ns after the join.
A slower version settled with a time constant of about 23 ns and left 25 nA at the end of the cycle.

The mirror load (0.5 um by 8 um) put a pole near 40 MHz, close to the loop's unity gain, and the long
input pair (2 um by 8 um) ran in strong inversion with a transconductance of only about 5 uS.

The pair is now 8 um by 2 um at 1 uA a side and the load 1 um by 4 um, and a MIM capacitor on each
cascode line puts the unity gain near 20 MHz, under the mirror pole. The drain difference settles to
0.3 mV within 40 ns of the join.
