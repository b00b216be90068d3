Doubler gain raised without its standing source
===============================================

In the model the DNL at tt falls from 0.24 LSB at the doubler's gain of 1.9987 to 0.06 LSB at 2.02 and
rises again to 0.40 LSB at 2.04, because a gain just above 2 offsets the held residue's droop at the top
of the memory range. With the ratio's spread of 0.425% one sigma, a nominal gain of about 2.02 keeps the
worst of eight samples furthest from the limit, and 1.99 already gave 0.43 LSB. The output units of the
doubler were therefore drawn 1.25% larger (2.025 um wide, 27.65 um of rppd).

That alone added 0.13 uA at tt (0.11 to 0.15 uA over the corners) to every residue, because the output
units mirror the signal plus J plus the 2 uA shift, while the source that returns J and twice the shift
to the residue node stayed at 8 uA. Referred to the input this is about two codes, and the model's worst
code error over the sixteen adc16 currents at tt grew from 2.8 to 3.5 LSB.

Mended by drawing that source 16.3 um wide for 8.15 uA, 2.025 times J plus the shift, less J. The fitted
offset fell to -0.013 uA at tt, 0.011 uA at ss_cold and -0.026 uA at ff_hot, the model's worst code error
over the adc16 currents to 1.4 LSB, and the DNL at tt without mismatch was 0.13 LSB.
