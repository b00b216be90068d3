Stage fitted as one straight line
=================================

The earlier model bench fitted the stage as one straight line for all three digits,
r = gain h + offset - sub(d). Refitted to that bench's own dc sweeps (signoff sim of model at tt with
eight samples, commit 9b58078, 2026-12-24), its worst misfit was 4.0 nA at tt without mismatch but
46 nA in tt sample 1 and 43 nA in sample 2, with a curvature of the same sign for every digit in each
sample. The design review (RV-11) found 41 to 52 nA under mismatch in the samples that set the dnl
row's worst figure, and nothing bounded the misfit.

Refits of the same sweeps with a quadratic term in h for all digits left 10.5 nA in sample 1, and a
quadratic term for each digit 7.1 nA. A cubic in h shared by the three digits left at most 1.9 nA in
the nine runs at tt. At ff_hot without mismatch, in the bench with that cubic (signoff sim of model at
ff_hot, 2026-12-24, not committed), the worst misfit was still 8.2 nA (0.13 LSB), at the bottom of the
memory range (memory A at 2.3 uA), and it grew with the digit there: 2.5, 5.4 and 8.2 nA for 0, 1 and 2.

Cause: the doubler's output moves with the level of the residue node, which follows the current that
the sampling memory takes, and not only with the held current.

Fix: the stage fit has terms in r^2 and r^3 besides the cubic in h, and the model solves for r by
fixed-point steps. The worst misfit fell to 3.2 nA at ff_hot, and the bench prints it as
stage_misfit_lsb, which the row stage_misfit holds at 0.1 LSB over eight samples at every corner.
