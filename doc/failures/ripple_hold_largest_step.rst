Largest step of the ripple and hold benches
===========================================

The ripple bench took 384 to 441 s a run in the clean CI run of commit 9b58078, six runs and
42 CPU-minutes against the 20 that the CI budget allots it. Its transients, and those of the hold bench,
ran with ngspice's default largest step, which is the print step of 0.5 ns. A larger step alone moved the
held currents. With steps of up to 1 ns the held currents at tt moved by up to 22.9 nA against a run with
steps of up to 0.25 ns, and with 2 ns by up to 64.9 nA. The step then strides into the opening of a
sampling switch, which follows the phase generator's delay and no corner of a source.

Fix: three unloaded pulse sources put corners at 241, 243, 245, 247 and 249 to 252 ns of every 250 ns
(before each opening) and at 6 to 12 ns after every 125 ns (after each switch command), so the step
restarts short there. With the first two sources alone and steps of up to 1 ns, the ripple run at ff_hot
and 100 mV stopped on a time step too small at node iref at 631.7 ns, 6.7 ns after memory A's sampling
command. With steps of up to 2 ns it stopped in the same way at ss_cold and ff_hot. The third source cured
both.

Runs
----

Every run is `signoff sim signoff/lansi.toml BENCH --corner CORNER --samples 0` of 2026-12-24 or 25 in
scratch clones of commit 2d5c252 or ff2cffe (the same circuits, layout and configuration) with the deck
changed, si_memory extracted. The reference is the same deck with
steps of up to 0.25 ns. The ripple columns give the worst difference of any of the 32 held currents from
the reference, and the hold columns the worst difference of the hold error at any of the nine input steps.

.. list-table:: Worst difference from the run with steps of up to 0.25 ns (nA)
   :header-rows: 1

   * - Bench
     - Corner
     - Default (0.5 ns)
     - 1 ns, marks
     - 2 ns, marks
   * - ripple, 50 mV
     - tt
     - 4.59
     - 3.10
     - 5.10
   * - ripple, 50 mV
     - ss_cold
     - 8.06
     - 5.52
     - 7.80
   * - ripple, 100 mV
     - ss_cold
     - 14.72
     - 8.56
     - 14.80
   * - ripple, 50 mV
     - ff_hot
     - 2.10
     - 1.50
     - 5.40
   * - ripple, 100 mV
     - ff_hot
     - 3.40
     - 3.00
     - 10.20
   * - hold
     - tt
     - 0.43
     -
     - 0.60
   * - hold
     - ss_cold
     - 0.33
     -
     - 0.50
   * - hold
     - ff_hot
     - 1.51
     -
     - 1.21

The ripple at tt and 100 mV has no reference run. The ripple figures (ripple.shift_na) were 6605.4,
7253.2 and 6020.9 nA at 50 mV with the default step, 6604.0, 7250.5 and 6019.0 nA with 1 ns and the
marks, and 6601.0, 7245.2 and 6017.8 nA in the reference. hold_error was 16.80, 27.67 and 15.76 nA with
the default step, 16.82, 27.75 and 14.65 nA with 2 ns and the marks, and 17.18, 27.47 and 15.15 nA in
the reference.

CPU time, with three runs at a time and one other simulation on the machine: the ripple deck at tt and
50 mV took 343 s with the default step, 300 s with 1 ns and the marks and 277 s with 2 ns and the marks,
run by hand with ngspice from the run folders of signoff sim. hold took 141, 108 and 103 s at tt,
ss_cold and ff_hot with the default step and 113, 86 and 80 s with 2 ns and the marks, in signoff sim
runs with eight to fifteen other simulations on the machine.

Kept
----

ripple runs with steps of up to 1 ns and the marks, which are closer to the reference than the default
step at every corner and save about 12 % of its time. Steps of up to 2 ns would save 19 %, but at ff_hot
they move the held currents by up to 10.2 nA, a third of the row's limit. hold runs with steps of up to
2 ns and the marks, which save about 21 %. Its hold error lies 0.5 to 1.2 nA from the reference, against
0.3 to 1.5 nA with the default step, a few per cent of the 30 nA limit.
The marks must follow the switch timing if the phase generator or the benches' control waves change.
