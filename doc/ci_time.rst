CI time
=======

CI runs `make check` through .ci/run: the Python environment, the controller, the logic testbench and
the pytest tests, then `signoff run` on signoff/lansi.toml and on signoff/si_memory.toml. Every analog
run is one ngspice process on one thread, and signoff runs them side by side on the machine's cores.

Runs of 2026-12-25
------------------

.ci/run ran three times, each time in a clean clone with an empty HOME on this project's 8-core build
machine, under /usr/bin/time: on commits 9f68bb2, 5e3d22a and e073db2. The commits between them change
only documents, plots, the pending list and a comment in the hold bench. All three ended with lansi SIGNOFF OPEN, every failure on signoff/pending, and
si_memory SIGNOFF PASS, with the same figure in every row.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - User CPU
     - System CPU
     - CPU-minutes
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

The same runs took up to 76 % longer in the first than in the second (adc16 38 %, the model bench 22 to
76 %, ripple 15 to 23 %), and only si_memory's hold runs were faster there.
The CPU time of CI therefore varies by about a third with the state of the build machine. The second and
third runs meet the budget of 150 CPU-minutes with 16 and 28 minutes to spare, and the first missed it
by 26 (note "CI above its CPU budget in one run").

The table gives each bench's runs from the run folders (build/signoff/NAME/) of the first two runs, as the time
from a run's command file to the last write of its log. Each run is one thread, so that time is close to
its CPU time. The runs add up to 132.9 and 175.7 minutes, and the remainder of well under a minute is
the set-up, the tests, DRC, LVS and extraction. The plan's allotment is the guide from the architecture's
budget row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, 5e3d22a
     - Seconds a run, 5e3d22a
     - Minutes, 9f68bb2
     - Allotted (min)
   * - adc16
     - 3
     - 39.9
     - 661 (tt), 672 (ss_cold), 1064 (ff_hot)
     - 55.3
     - 45
   * - model
     - 27
     - 31.8
     - 62 to 81
     - 49.6
     - 30
   * - planted faults (the model at tt, the doubler at three corners, the logic, the layout)
     - 6
     - 3.1
     - 1 to 76
     - 3.5
     - 30
   * - ripple
     - 6
     - 29.7
     - 293 to 304
     - 35.4
     - 20
   * - cft
     - 11
     - 12.6
     - 42 (sample 5, stopped) to 79
     - 14.5
     - 10
   * - testpin
     - 11
     - 2.2
     - 11 to 13
     - 2.7
     - 10
   * - hold (lansi)
     - 3
     - 4.0
     - 80 to 81
     - 4.4
     - 5 for all the rest
   * - hold (si_memory)
     - 3
     - 4.9
     - 93 to 100
     - 4.0
     -
   * - doubler
     - 3
     - 1.7
     - 30 to 39
     - 1.9
     -
   * - settle
     - 1
     - 1.2
     - 73
     - 1.6
     -
   * - flow
     - 1
     - 1.1
     - 66 (wall, up to two threads)
     - 1.5
     -
   * - fvf
     - 3
     - 0.7
     - 11 to 18
     - 0.9
     -
   * - logic
     - 1
     - 0.0
     - 1
     - 0.0
     -

adc16, the model bench and ripple are over their allotments in both runs, and the planted faults and
testpin well under theirs.

The same run on commit 9b58078 took 3551 s of wall time and 253 CPU-minutes. The difference comes from
adc16 at trtol 7 at tt and ss_cold (note "Convergence and run time of the adc16 bench"), the model bench
with one conversion-like transient in place of the stage sweep of 19 cycles, the planted digit-source
fault aimed at the model's DNL at tt alone (row dnl_typ), and larger time steps in ripple and hold (note
"Largest step of the ripple and hold benches"). The settling bench (settle, at ff_hot) came in between.
