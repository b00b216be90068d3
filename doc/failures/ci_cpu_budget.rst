CI above its CPU budget
=======================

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

Runs with the whole-circuit test-pin bench
------------------------------------------

Figure: .ci/run on commit d368531 took 160.3 CPU-minutes (9568 s user, 49 s system) and 1745 s of wall
time, on commit e52ae63 166.2 CPU-minutes and 1829 s, on commit 343c8f2, with the same benches, 176.7
CPU-minutes and 1880 s, and on commit 048b314
160.4 CPU-minutes and 1761 s, on the same 8-core machine with nothing else of this project running
(document "CI time").

Cause: against the run on 5e3d22a (133.8) the testfreeze bench is new (15.1 minutes on d368531, nine runs of the
whole circuit to 5.9 us), adc16 runs two more conversions for the hold reading (37.4 us in place of
35 us), and the test mirror's copy regulator and the reference replica add devices to every bench
that holds the stage: in the run on 343c8f2 adc16 took 47.5 minutes against 39.9, the model bench 42.9 against 31.8 (two of
its runs repeated their transient with smaller steps, 166 and 173 s), ripple 35.6 against 29.7 and cft
14.2 against 12.6.

Tried on 2026-12-25 and not kept:

- adc16 at ff_hot with a largest step of 5 ns at trtol 1 (signoff sim of a copy of the deck): 1369 s
  against 1254 s in CI, with the hold figure at 10.54 nA against 10.62 nA; no saving.
- The model bench's transient with steps of up to 2 ns and time-step marks before each opening and
  after each switch command (signoff sim of the model at tt, ss_cold and ff_hot without mismatch, side by
  side with the committed bench): 77, 90 and 73 s against 80, 92 and 87 s, every fitted parameter within
  4e-4 of the committed fit. The transient is not held back by its largest step.
- cft with steps of up to 2 ns and the same marks (signoff sim at the three corners without
  mismatch): 50 to 53 s a run, against 61 to 76 s in the CI run on 048b314, which ran under other load
  and started the memory's gate at 0.68 V; against that run the cancelled error moved by up to 1.7 nA
  and the reference error by up to 3.4 nA. About 3 minutes in all, not enough to matter, and not
  compared with the committed start.

Not mended. The plan meets the budget by running ripple only at its worst edge positions, found by a
fine sweep outside CI (make ripple-sweep), which is not built; ripple then takes about a third of its
35.6 minutes. The item stays on the pending list as ci:cpu_minutes, a row of the project's own.
