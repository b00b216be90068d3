Looser solver tolerances to shorten CI
=====================================

CI spends most of its time in two places: the adc16 bench (17 to 21 minutes a corner on one thread)
and the planted fault on a digit source, which reruns the dnl row, 27 runs of the model bench two at a
time. Both are ngspice transients of the whole stage, and in both about 89 % of the time goes into
loading the device models, so fewer time points or fewer Newton iterations were tried.

Where the time points go (adc16): a copy of benches/adc16.sp cut to its first two conversions (7 us),
run at tt through signoff sim with ngspice's rusage on 2026-12-24 (commit 5bca0d6, schematic), took
30001 time points, 8292 of them rejected, and 99258 iterations in 298 s. Per 250 ns clock cycle about
830 points were accepted: about 250 in the 5 ns after the rising clock edge, about 110 in the next
10 ns, about 300 in the 20 ns around the falling edge, and steps of about 1.7 ns (the largest step is 2 ns)
between them. The edges of the phase generator, the comparators and the controller's output cells set
the steps, not the largest step.

Tries on the model bench's stage transient (the fit deck of mismatch sample 1 at tt, from signoff sim
of model at tt on 2026-12-24, commit 5bca0d6, si_memory extracted, run by hand with ngspice on one
thread; the reference run took 98.6 s in the transient with 10711 time points, 1950 rejected, and
memory B held 2.043, 4.995, 8.311, 10.279, 12.001 and 13.236 uA at its six fit points):

- reltol 1e-3 in the transient: 57.2 s, but memory B's held currents fell by 44, 61, 81, 112, 146 and
  145 nA, up to 2.3 LSB.
- reltol 3e-4: stopped on a time step too small.
- trtol 15: stopped on a time step too small at node iref, 4.0 us into the run.
- trtol 40: 27211 iterations against 36019, the whole fit deck 93 s against 136 s, but the held currents
  fell by 32 to 84 nA.
- itl4 25 (more iterations before a step is cut): the same 10711 points and 36019 iterations, so the
  rejected points do not come from Newton's iteration limit.
- reltol 3e-5, to see how far the figures are from converged: the held currents rose by 1.3, 1.4, 3.0,
  5.6, 7.3 and 4.8 nA against reltol 1e-4, with 14110 time points.

Cause: the held currents depend on the error control of the transient at the switch edges; at reltol
1e-4 they lie within about 7 nA (0.12 LSB) of a run at 3e-5, while a looser reltol or trtol moves them
by up to 2.3 LSB, which is more than the margins of the rows that these benches judge.

Fix: none; the project's reltol of 1e-4 and the default trtol stay, and CI keeps the time that these
benches take. A largest step of 4 ns in adc16 and a two-cycle fit point in the model bench, tried
before, are in the note "Shorter fit transient with an ideal source in place of memory A".

Later the adc16 bench was found to run at a trtol of 1, not the default of 7, because ngspice lowers it
in any circuit with XSPICE devices. It now runs at 7 with time-step marks at the sampling edges (note
"Convergence and run time of the adc16 bench").
