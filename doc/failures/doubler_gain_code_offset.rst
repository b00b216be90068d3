Code offset after the doubler's gain was raised
===============================================

With the doubler's output units drawn for a gain of 2.025 and its standing source at 8.15 uA, adc16 at tt
(signoff sim signoff/lansi.toml adc16 --corner tt, si_memory extracted) missed the typical conversion row:
the worst code error was 2.31 LSB against the limit of 2 LSB, and 2.05 LSB at ff_hot. The line fitted
to the sixteen codes had a gain 0.46 % high and an offset of +1.45 LSB at tt (0.33 % and +1.22 LSB at
ff_hot), against -1.32 % and +0.72 LSB before the change.

A stage gain above 2 weights the early digits more than the controller's binary sum does, so the decoded
code grows faster than the input (about 1.4 % of transfer gain for each 1 % of stage gain in these runs),
and the offset at the bottom of the range rose with it. The standing source had been scaled only to keep
the residue at zero input where it was.

Fixed by drawing the standing source 16.45 um wide for 8.225 uA, 75 nA more than the ratio alone asks
for. In these runs 75 nA of residue moves the codes by about one code, so the offset of the transfer
comes down by that much. adc16 then gave a worst code error of 1.27 LSB at tt, 0.95 LSB at ss_cold and
0.95 LSB at ff_hot, with a best-fit INL of 0.75, 0.56 and 0.57 LSB and no reversals.
