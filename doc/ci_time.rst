CI time
=======

CI runs `make check` through .ci/run: the Python environment, the controller, the logic testbench and
the pytest tests, then `signoff run` on signoff/lansi.toml and on signoff/si_memory.toml. Every analog
run is one ngspice process on one thread, and signoff runs them side by side on the machine's cores.

Run of 2026-12-25
-----------------

.ci/run ran once on commit 9f68bb2, in a clean clone with an empty HOME, on this project's 8-core build
machine, under /usr/bin/time. It took 2092 s of wall time (34 min 52 s) and 10508 s of user and 60 s of
system CPU time, 176.1 CPU-minutes. lansi ended SIGNOFF OPEN with every failure on signoff/pending, and
si_memory ended SIGNOFF PASS.

The table gives each bench's runs from that run's folders (build/signoff/NAME/), as the time from a
run's command file to the last write of its log. Each run is one thread, so that time is close to its CPU
time. The runs add up to 175.7 minutes, and the remainder of about half a minute is the set-up, the tests,
DRC, LVS and extraction. The plan's allotment is the guide from the architecture's budget row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
     - Least and most a run (s)
     - Allotted (min)
   * - adc16
     - 3
     - 55.3
     - 921 (tt), 934 (ss_cold), 1466 (ff_hot)
     - 45
   * - model
     - 27
     - 49.6
     - 90 to 143
     - 30
   * - planted faults (the model at tt, the doubler at three corners, the logic, the layout)
     - 6
     - 3.5
     - 1 to 89
     - 30
   * - ripple
     - 6
     - 35.4
     - 341 to 374
     - 20
   * - cft
     - 11
     - 14.5
     - 56 (sample 5, stopped) to 92
     - 10
   * - testpin
     - 11
     - 2.7
     - 13 to 19
     - 10
   * - hold (lansi)
     - 3
     - 4.4
     - 82 to 95
     - 5 for all the rest
   * - hold (si_memory)
     - 3
     - 4.0
     - 78 to 84
     -
   * - doubler
     - 3
     - 1.9
     - 34 to 46
     -
   * - settle
     - 1
     - 1.6
     - 95
     -
   * - flow
     - 1
     - 1.5
     - 91 (wall, up to two threads)
     -
   * - fvf
     - 3
     - 0.9
     - 14 to 21
     -
   * - logic
     - 1
     - 0.0
     - 2
     -

The run is 26 minutes over the budget of 150 CPU-minutes (note "CI above its CPU budget").

The same run on commit 9b58078 took 3551 s of wall time and 253 CPU-minutes. The difference comes from
adc16 at trtol 7 at tt and ss_cold (note "Convergence and run time of the adc16 bench"), the model bench
with one conversion-like transient in place of the stage sweep of 19 cycles, the planted digit-source
fault aimed at the model's DNL at tt alone (row dnl_typ), and larger time steps in ripple and hold (note
"Largest step of the ripple and hold benches"). The settling bench (settle, at ff_hot) came in between.
