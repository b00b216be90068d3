Missing code at the top of the range
====================================

With the hold error fitted on the whole stage, the model at tt without mismatch had no code 126 (DNL
1.0 LSB) and code 125 was 0.44 LSB narrow. The rest of the range stayed within 0.1 LSB.

The held residue droops at the top of the memory range: memory B lost 20 nA at 10.8 uA, 56 nA at
12.7 uA and 94 nA at 14 uA, against a gain of 23 nA at 2 to 5 uA. Near full scale every stage takes the
digit 2 and its residue stays near 8 uA of signal, so the droop adds up over the seven cycles and the
last inner codes close up. The doubler's gain of 1.9987 gave no margin against it. In the model, gains
from 2.008 to 2.05 removed the missing code at tt (DNL 0.10 LSB at 2.01, 0.06 at 2.02, 0.40 at 2.04),
and 2.005 to 2.05 at ss_cold.

Mended by drawing each of the doubler's four output units 1.25% larger than an input unit (2.025 um
wide, 27.65 um of rppd), for a gain of 2.024 at tt and ss_cold and 2.023 at ff_hot, and by raising the
standing source of the residue node to match (see "Doubler gain raised without its standing source").
