Model ramp that missed the end codes
====================================

The first code-density ramp ran from 0 to 8 uA. At tt without mismatch, with the doubler's gain of
1.9987, it reported code 126 missing and code 125 0.44 LSB narrow. With the gain raised to 2.024 (see
"Doubler gain raised without its standing source"), four of the first seven mismatch samples at tt
reported 1 to 10 missing codes.

Neither was a gap in the transfer. With the gain of 1.9987 and the held residue's droop at the
top of the memory range (memory B lost 20 nA at 10.8 uA, 56 nA at 12.7 uA and 94 nA at 14 uA), codes 126
and 127 began above 8 uA, so the ramp never reached them. The mismatch samples moved both digit sources
together by up to 5.5%, which scales the whole transfer in the same way. Converted one by one, the codes
of that model rose without a gap from 125 at 8.0 uA to 127 at 8.11 uA.

Mended by running the ramp from -0.5 to 9 uA, so that both end codes are reached at every corner and
sample, and by ending the bench with an error when the ramp misses either end code. The model with the
gain of 1.9987 then gave a DNL of 0.24 LSB at tt and no missing code, and the seven samples with the
raised gain 0.07 to 0.33 LSB.
