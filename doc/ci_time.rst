CI time
=======

CI runs `make check` through .ci/run: the Python environment, the controller, the logic testbench and
the pytest tests, then `signoff run` on signoff/lansi.toml and on signoff/si_memory.toml. Every analog
run is one ngspice process on one thread, and signoff runs them side by side on the machine's cores.

Runs
----

Each run below is .ci/run in a clean clone with an empty HOME on this project's 8-core build machine,
under /usr/bin/time, on 2026-12-25. The runs on e52ae63, d368531 and 343c8f2 ended with lansi SIGNOFF OPEN (every
failure on signoff/pending) and si_memory SIGNOFF PASS, with the same figure in every row; d368531
changes only documents, plots and the pending list against 343c8f2, and e52ae63 only documents and
the pending list against d368531 (run in a clean clone of main). The run on 048b314 ended with lansi
SIGNOFF FAIL, because two model runs stopped (note "Model ramp that missed the end codes"). The three
earlier runs had fewer benches: testfreeze and the hold reading of adc16 came with commits 7ea78e1 and
4e975f0, and the test mirror's copy regulator and the reference replica added devices to every bench
that holds the stage.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - User CPU
     - System CPU
     - CPU-minutes
   * - e52ae63
     - 1829 s
     - 9919 s
     - 54 s
     - 166.2
   * - d368531
     - 1745 s
     - 9568 s
     - 49 s
     - 160.3
   * - 343c8f2
     - 1880 s
     - 10545 s
     - 56 s
     - 176.7
   * - 048b314
     - 1761 s
     - 9577 s
     - 50 s
     - 160.4
   * - e073db2
     - 1477 s
     - 7290 s
     - 37 s
     - 122.1
   * - 5e3d22a
     - 1638 s
     - 7981 s
     - 44 s
     - 133.8
   * - 9f68bb2
     - 2092 s
     - 10508 s
     - 60 s
     - 176.1

The budget is 150 CPU-minutes. The runs on e52ae63, d368531, 343c8f2 and 048b314 missed it by 16, 10,
27 and 10 minutes (note "CI above its CPU budget"). The same benches take up to 76 % longer in one run than in
another on this machine (adc16 38 %, the model bench 22 to 76 %, ripple 15 to 23 % between 9f68bb2 and
5e3d22a; up to 19 % between 343c8f2 and d368531, the model bench), so a single run does not fix the figure to better than
about a third.

The table gives each bench's runs from the run folders (build/signoff/NAME/) of the run on d368531,
as the time from a run's command file to the last write of its log, beside the same figure from the run
on 5e3d22a. Each run is one thread, so that time is close to its CPU time. The runs add up to 161.8
minutes against 160.3 CPU-minutes of the whole of .ci/run; the difference has not been traced. The
allotment is the guide from the architecture's budget row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, d368531
     - Seconds a run, d368531
     - Minutes, 5e3d22a
     - Allotted (min)
   * - adc16
     - 3
     - 43.5
     - 719 (tt), 726 (ss_cold), 1163 (ff_hot)
     - 39.9
     - 45
   * - model
     - 27
     - 36.1
     - 66 to 150 (two runs repeated their transient with smaller steps, 123 and 149)
     - 31.8
     - 30
   * - ripple
     - 6
     - 32.5
     - 320 to 331
     - 29.7
     - 20
   * - testfreeze
     - 9
     - 15.1
     - 98 to 106
     -
     -
   * - cft
     - 11
     - 12.8
     - 63 to 81
     - 12.6
     - 10
   * - planted faults (the model at tt, the doubler at three corners, the logic, the layout)
     -
     - 5.7
     - up to 73
     - 3.1
     - 30
   * - hold (lansi)
     - 3
     - 4.5
     - 86 to 100
     - 4.0
     - 5 for all the rest
   * - hold (si_memory)
     - 3
     - 4.1
     - 80 to 84
     - 4.9
     -
   * - testpin
     - 11
     - 2.3
     - 12 to 16
     - 2.2
     -
   * - doubler
     - 3
     - 2.3
     - 36 to 60
     - 1.7
     -
   * - settle
     - 1
     - 1.2
     - 75
     - 1.2
     -
   * - flow
     - 1
     - 1.0
     - 62 (wall, up to two threads)
     - 1.1
     -
   * - fvf
     - 3
     - 0.7
     - 13 to 17
     - 0.7
     -
   * - logic
     - 1
     - 0.0
     - 1
     - 0.0
     -

adc16, the model bench and ripple are over their allotments and take 112 of the 162 minutes.
