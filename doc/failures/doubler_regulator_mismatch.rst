Ratio spread from the cascode regulators
========================================

With the regulated cascodes the 1:2 ratio spread over eight mismatch samples at typical rose from
0.25 % to 0.43 % one sigma, above the 0.4 % that the architecture allows. The mean gain error fell
from -0.45 % to -0.03 %.

A random offset between the two amplifiers moves the output drains against the input drains, and the
main devices turn each millivolt into about 10 nA at 28 uA. The small mirror loads (1 um by 4 um),
which keep the mirror pole above the loop's unity gain, contribute most of that offset. A larger input
pair (12 um by 3 um, and 16 um by 4 um) brought the spread to 0.41 % and 0.40 % but slowed the loops,
and the residue error at the end of the cycle grew to 18 nA and 41 nA at typical and to 47 nA at
ff_hot, so it was not kept.

Not yet mended. Larger loads with a compensation that does not rely on their pole, or main devices
with more drain-source voltage (less output conductance), would lower the spread.
