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
