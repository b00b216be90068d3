CI above its CPU budget in one run
==================================

The architecture gives CI 150 CPU-minutes, so that it finishes within 120 minutes on a machine with two
cores. After the cuts below, .ci/run on commit 9f68bb2 took 176.1 CPU-minutes and 2092 s of wall time on
the 8-core build machine, against 253 CPU-minutes on commit 9b58078. A second run on commit 5e3d22a, with
the same benches, took 133.8 CPU-minutes and 1638 s, and a third on commit e073db2 122.1 CPU-minutes and 1477 s
(document "CI time"). The same runs took up to 76 %
longer in the first, so the budget is met with 16 minutes to spare on a quiet machine and missed on a
loaded one.

Cut, each checked against a run at a tighter setting:

- adc16 at trtol 7 with a largest step of 5 ns and time-step marks at tt and ss_cold (note "Convergence and
  run time of the adc16 bench").
- The model bench takes its hold points from one conversion-like transient of twelve cycles in place of
  a stage sweep of 19 (notes "Hold points read while the other memory idled" and "Model bench above its
  time budget").
- The planted digit-source fault fails dnl_typ, one run of the model at tt, in place of the 27 runs of
  the dnl row.
- ripple with steps of up to 1 ns and hold with steps of up to 2 ns, both with time-step marks (note
  "Largest step of the ripple and hold benches").

Cause of the small margin: three benches take 101 of the 134 minutes (140 of the 176 in the first run),
and each is over its allotment.

- adc16 at ff_hot keeps trtol 1, because trtol 7 moved a code and a held residue by 0.14 LSB against a
  run at reltol 2e-5. That corner takes 1064 s against about 665 s at the other two. The error follows
  the low input currents and not the start of the run (note "Convergence and run time of the adc16
  bench"), so a settled start of the bias filters would not let that corner run at trtol 7.
- The model bench runs 27 times at 62 to 81 s (31.8 minutes against 30). Its transient needs eleven
  cycles for five input samples and both hold transfers, at about 5 s a cycle, and each of its thirteen
  analyses costs about 1.3 s before its first point, even when it repeats the one before (measured on
  2026-12-25 by timing repeated op and dc analyses of one fit deck by hand).
- ripple runs eighteen transients of 760 ns a run, six runs (29.7 minutes against 20).

Tried and not kept: the KLU solver in the cft and ripple benches (3 % faster on cft at tt, with the
reference case's error moved from 91.2 to 92.1 nA), and device bypass in cft (4 % faster, the same
figures). ripple with steps of up to 2 ns saves 7 % more than 1 ns, but moves the held currents at
ff_hot by up to 10.2 nA from a run at 0.25 ns.

Not mended. The fine ripple sweep that the plan brings with the common-gate pin path runs outside CI,
and CI then runs only the worst positions that it finds, within the 20 minutes allotted. Merging the
model bench's dc sweeps into fewer analyses would save a few seconds a run.
