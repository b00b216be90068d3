Model bench stopped by a time step in one sample
================================================

In the sign-off run of .ci/run on 2026-12-24 the model bench failed in mismatch sample 2 at ss_cold, so
the dnl and missing_codes rows had 23 of their 24 figures. The stage transient of model/fit.sp stopped
124.5 ns after its start with "time step too small" at node iref, close to the first clock fall. Every
other sample and corner ran, and the same sample had run before the doubler's standing source was
widened to 16.45 um.

Repeated by hand on that sample's deck, the transient with a 0.5 ns print step failed again, and with
0.25 ns, or with a 0.25 ns largest step, it ran to the end. The print step also sets ngspice's largest
internal step here, so the smaller step keeps the solver from striding into the clock fall.

The halved step doubled the run time of the bench under load (from about 2 to over 3.5 minutes), which
the dnl and missing_codes rows and their planted fault pay 51 times in CI. The fit deck therefore runs
with the 0.5 ns step, and when ngspice stops on it the bench prints that and runs the deck again with the
0.25 ns step. The dc sweeps and the noise runs are the same in both.

Later the transient was given 1 ns as its largest step, with 0.5 ns as its print step, to cut the run
time that CI spends on the model bench. Repeated by hand at ss_cold without mismatch, largest steps of
1.5 ns and 2 ns stopped on a time step too small at node iref, and 1 ns ran to the end; on the same deck
the held currents of memory B moved by under 1 nA between largest steps of 0.5 ns and 1 ns, and the
deck ran about a fifth faster. The bench now tries largest steps of 1 ns, then 0.5 ns, then 0.25 ns, and
prints which it used when the first fails. With it, the eight fixed-seed samples at ss_cold all ran at
the first try, sample 2 included, and gave dnl from 0.097 to 0.352 LSB (signoff sim of model at
ss_cold with 8 samples, schematic and extracted si_memory), as before the change.
