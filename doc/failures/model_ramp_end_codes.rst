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

With the test mirror's regulator and the reference replica added to the circuit, the fixed seeds draw
other mismatch. In the CI run on commit 048b314, sample 3 at tt and at ss_cold came with an offset of
about -0.6 uA (code 1 from -0.53 uA and code 127 from 7.16 uA at tt), the ramp from -0.5 uA never reached
code 0, and both runs ended with that error. A fixed ramp from -1.5 to 9 uA reached code 0 in those
samples but ran into a fold of the model's transfer in others: below about 1.4 uA under the first code
edge the codes return to 1, and in sample 1 at tt code 1 took 146 hits against a mean of 32, a DNL of
3.51 LSB (1.19 LSB in sample 8). A ramp up to 10 uA met the same fold at the top, where codes above
about 9 uA fall back to 126 in sample 8 at tt.

The ramp now follows each sample's transfer. A coarse scan of the model from -2 to 10.5 uA in 20 nA
steps finds the highest input below mid-scale that gives code 0 and the lowest above it that gives
code 127, and the ramp runs from 4 LSB below the first to 4 LSB above the second, 32 conversions a code.
On the fitted parameters of the runs at tt and ss_cold (model bench, 8 samples, this machine,
2026-12-25) it gave DNL 0.25 to 0.59 LSB and no missing code in the seven runs tried, among them
samples 1, 3 and 8 at tt and sample 3 at ss_cold.
