Convergence and run time of the adc16 bench
===========================================

The adc16 bench runs the whole circuit with the controller in Icarus through d_cosim. Because the deck
holds XSPICE devices (the bridges and d_cosim), ngspice lowers the truncation-error factor trtol from its
default of 7 to 1 for the whole circuit and prints "Reducing trtol to 1 for xspice 'A' devices". No
option of the netlist changes that, only the control variable xtrtol. The benches without the controller
run at 7. At trtol 1 and the project's reltol of 1e-4, adc16 took 117395 accepted and 45684 rejected time
points at tt, and each corner took 1484 to 1516 s in the last clean CI run.

At reltol 1e-4 the sixteen codes at tt are those of a run at reltol 2e-5, and the held currents agree
within 0.4 nA referred to the input. The bench now runs at trtol 7 with a largest step of 5 ns and with
time-step marks at the sampling edges, in about 40 % less time. At tt that keeps the codes and moves no
held current by more than 3.8 nA (0.061 LSB) referred to the input. At ff_hot it moved one code, which
lies within 0.004 LSB of its transition, and the residues of the first four conversions by up to 8.8 nA
(0.14 LSB) referred to the input (section "Check at ff_hot"), so above 27 C the bench keeps trtol 1.

Runs
----

Every run below is `signoff sim signoff/lansi.toml adc16 --corner CORNER --samples 0` of 2026-12-24 and 25,
si_memory extracted from its layout and the other blocks as schematics, one ngspice thread each, three
runs at a time on the shared 8-core build machine. Times are the user CPU seconds of /usr/bin/time
around signoff sim. They vary by about a fifth with the load of the other work on the machine, so the
Newton iterations and time points from ngspice's rusage are given as well.

The comparison runs were made in a scratch clone of commit 9b58078 that is not committed. Its top
(circuits/lansi.spice) had a 0 V source between each memory's HIN terminal and the HIN net, and its copy
of benches/adc16.sp saved those two currents with the clock, hold_a, hold_b, dig_lo and dig_hi, and set
reltol, xtrtol, chgtol and the largest step in its control section from parameters given with --at.
The held current of a cycle is the current of the holding memory's probe 1 ns before the clock fall, where
the comparators latch, and again 1 ns before the next clock rise, at the end of the hold. Both instants
give the same differences within 2 nA. The currents compared are those of cycles 1 to 7 of the sixteen
conversions, the 112 that feed a decision. The script that read them from the runs' waveforms is not
committed.

A difference in the held current of cycle c grows by the stage gain of 2 in every later cycle, so the
tables give it in three ways: in cycle 1 (the input sample), in any cycle as simulated, and referred to
the input (divided by 2 to the power c - 1), which is how the code sees it and what the 0.1 LSB
(6.25 nA) bound of these tries is applied to. Where a held current lies within a few nA of a comparator
threshold, two runs can take different digits in that cycle. The next cycle then holds a current about
one digit step (4 uA) away, its digit makes up the difference, and the code is the same. Those conversions are counted
under "digits", and their later cycles are left out of the current comparison.

Convergence at reltol 1e-4
--------------------------

.. list-table:: adc16 at tt, trtol 1 and largest step 2 ns, against reltol 2e-5 (probed copy of 9b58078)
   :header-rows: 1

   * - reltol
     - Codes
     - Cycle 1 (nA)
     - Any cycle (nA)
     - Input-referred (nA)
     - Digits
     - Accepted / rejected points
     - Iterations
     - CPU (s)
   * - 2e-5
     - reference
     - reference
     - reference
     - reference
     - reference
     - 189505 / 71134
     - 827499
     - 2501
   * - 1e-4
     - same
     - 0.22
     - 23.9 (cycle 7)
     - 0.37
     - 1
     - 117395 / 45684
     - 544319
     - 1695

The worst difference in each cycle at 1e-4 is 0.2, 0.6, 1.3, 2.9, 5.8, 11.8 and 23.9 nA from cycle 1 to
cycle 7, so it comes almost wholly from the first cycles and is doubled from there. The one digit taken
differently is in conversion 10 (5.267 uA), cycle 5, where memory A held 9.190 uA at reltol 2e-5, close to
the upper comparator threshold. Power was 169.14 uW against 169.08 uW, and code_error_lsb (1.2667), inl_lsb
(0.750) and reversals (0) were the same in both runs.

Shorter runs
------------

Each try changed one setting of the probed copy at tt and was compared with the run at reltol 2e-5 as
above. All ran at reltol 1e-4.

.. list-table:: Tries at tt against reltol 2e-5 (probed copy of 9b58078)
   :header-rows: 1

   * - trtol
     - Other settings
     - Result
     - Cycle 1 / any cycle / input-referred (nA)
     - Digits
     - Accepted / rejected points
     - Iterations
     - CPU (s)
   * - 2
     - none
     - same codes
     - 0.47 / 58.7 / 0.92
     - 1
     - 95864 / 37206
     - 462090
     - 1141
   * - 4
     - none
     - same codes
     - 0.77 / 99.0 / 1.55
     - 2
     - 79325 / 29366
     - 402010
     - 1313
   * - 7
     - none
     - stopped at 6.234 us
     -
     -
     -
     -
     - 173
   * - 4
     - largest step 10 ns
     - stopped at 29.734 us
     -
     -
     -
     -
     - 692
   * - 4
     - largest step 10 ns, chgtol 1e-13
     - stopped at 8.232 us
     -
     -
     -
     -
     - 130
   * - 5
     - largest step 10 ns
     - stopped at 1.234 us
     -
     -
     -
     -
     - 23
   * - 6
     - largest step 10 ns
     - stopped at 31.734 us
     -
     -
     -
     -
     - 688
   * - 4
     - cshunt 1e-17
     - stopped at 18.484 us
     -
     -
     -
     -
     -
   * - 7
     - cshunt 1e-17
     - same codes
     - 1.40 / 188.6 / 2.95
     - 2
     - 67599 / 23523
     - 359887
     - 936
   * - 7
     - KLU in place of Sparse
     - stopped at 10.734 us
     -
     -
     -
     -
     -
   * - 4
     - marks
     - same codes
     - 0.68 / 85.7 / 1.34
     - 2
     - 80748 / 29005
     - 395706
     - 913
   * - 7
     - marks
     - same codes
     - 1.36 / 185.3 / 2.90
     - 2
     - 68892 / 23379
     - 347893
     - 841
   * - 7
     - marks, largest step 5 ns
     - same codes
     - 1.62 / 244.1 / 3.81
     - 2
     - 61609 / 23230
     - 334738
     - 804

The second digit taken differently from the run at 2e-5, from trtol 4 on, is in conversion 13 (6.787 uA),
cycle 6, where memory B held 7.242 uA, close to the lower threshold. Every run that finished gave
code_error_lsb 1.2667, inl_lsb 0.750, no reversal and 169.07 to 169.14 uW. The marks are described
below.

The committed deck at trtol 4 (commit d34d1c5) stopped at 11.736 us at ss_cold and at 2.482 us at ff_hot.
With KLU and trtol 7 the probed copy stopped at 14.736 us at ss_cold. With cshunt and trtol 7 it ran
at ss_cold (867 s), as did the marks with trtol 7 and a largest step of 5 ns (833 s), both with the
figures of the committed deck at trtol 1 (code_error_lsb 0.947, inl_lsb 0.557).

Why the larger steps stopped
----------------------------

Every stop was a time step too small 7 to 11 ns after a clock fall, at the edge where memory A or B
starts to sample after the 10 ns delay of its sampling signal in the phase generator. The last accepted
step before it was 1.5 to 2 ns long and ended 0.2 ns into that edge, and Newton's method then found no
solution however short the next step (ngspice cut it to an eighth of its least step), mostly with no
node recorded and twice at node iref. The solution
at that last point differed by at most 3 mV from a run at trtol 1 (compared node by node on the deck that
stopped at 1.234 us), so the point itself was sound. At trtol 1 the steps there are about 1 ns. Every
other edge of the cycle follows a corner of the clock source or of the bridges, which restarts ngspice's
step at a tenth of the last one, but the delayed sampling edge follows none. cshunt, KLU and chgtol only
moved the stop to another edge or let one run through, and the model bench stopped in a similar way
(note "Model bench stopped by a time step in one sample").

Fix: an unloaded pulse source in the deck puts four corners at 6, 8, 10 and 12 ns after every clock fall,
so the step restarts short before the sampling edge at every corner (the edge comes about 1.5 ns earlier
at ff_hot and 2.3 ns later at ss_cold than at tt). Run by hand on the decks that had stopped, with only
that source added, the deck at tt and trtol 7 ran past its stop at 6.234 us to 7 us, and the committed
deck at ff_hot and trtol 4 ran past 2.482 us to 3 us. The marks cost about 2 % more time points. They
must follow the sampling edge if the delay in the phase generator changes.

Check at ff_hot
---------------

The final settings were also compared at ff_hot, with the probed copy run at reltol 2e-5 and at the
project's settings, both at trtol 1 and without marks.

.. list-table:: adc16 at ff_hot against reltol 2e-5, trtol 1 (probed copy of 9b58078)
   :header-rows: 1

   * - Settings
     - Codes
     - Cycle 1 / any cycle / input-referred (nA)
     - Worst in cycle 2 (nA)
     - Iterations
     - CPU (s)
   * - reltol 2e-5 (reference)
     - reference
     - reference
     - reference
     - 804398
     - 1807
   * - reltol 1e-4
     - same
     - 0.26 / 37.9 / 0.59
     - 0.9
     - 545616
     - 1204
   * - marks
     - same
     - 0.26 / 42.9 / 0.67
     - 1.0
     - 545579
     - 1189
   * - trtol 2
     - conversion 1 one lower
     - 0.59 / 389.8 / 6.09
     - 12.0
     - 461280
     - 1027
   * - trtol 4, marks
     - conversion 1 one lower
     - 0.97 / 500.0 / 7.81
     - 14.3
     - 389082
     - 989
   * - trtol 7, marks
     - conversion 1 one lower
     - 1.59 / 538.9 / 8.42
     - 15.1
     - 344446
     - 854
   * - trtol 7, marks, largest step 5 ns (kept)
     - conversion 1 one lower
     - 2.32 / 559.8 / 8.75
     - 15.1
     - 331302
     - 732

The marks alone change nothing. Any trtol above 1 moves the residue that memory B samples in cycle 1 of
the first four conversions (0.2 to 1.72 uA) by 6 to 15 nA, against 1 to 5 nA in the later conversions,
and that difference is doubled in every later cycle. The code of conversion 1 (0.707 uA) is 12 at trtol 1
and 11 at any higher trtol. Its last digit is decided by memory A holding 7.316 uA in cycle 7 at reltol
2e-5, and the transition lies between 7.282 and 7.298 uA there, less than 0.004 LSB from the input.
code_error_lsb (0.947) and reversals (0) are the same in every run at ff_hot, and inl_lsb is 0.566 at
trtol 1 and 0.557 above it. The cause of the larger error in the first conversions at this corner was
not found.

Kept
----

benches/adc16.sp sets xtrtol to 7 and runs the transient with a largest step of 5 ns, with the marks,
at tt and ss_cold. The largest step matters only where nothing switches, where the steps at trtol 7
reached the 2 ns limit, and it saved 10 % of the accepted points. At ff_hot neither that setting nor any
trtol above 1 meets the bound of these tries (8.75 nA referred to the input, and a code that lies on its
transition), so the deck keeps trtol 1 and the default largest step (2 ns) when the temperature is above
27 C, with the marks, as in the row "marks" of the ff_hot table. The choice follows the temperature,
because that is what the control section can read of the corner. The cause of the larger solver error in
the first conversions at ff_hot was not found.

The other candidates were not tried:

- The bridges' delays and ramps and the output delay of d_cosim set when the controller's outputs reach
  the output cells, that is the circuit's switch timing, and the time points sit in the switching that
  follows, not at the bridges. d_cosim itself calls Icarus only at input events and accepted steps.
- The first kept conversion starts at 2.85 us, after the reset synchroniser and the conversion that the
  controller discards. Releasing the reset one clock earlier would save 0.7 % of the transient.
- The deck saves ten vectors, and its source corners (four a clock cycle and 32 in the input PWL) sit at
  edges that restart the step anyway.
- reltol looser than 1e-4 was not tried here, because in the model bench 1e-3 moved the held currents by up
  to 2.3 LSB and 3e-4 stopped (note "Looser solver tolerances to shorten CI").

The committed deck before the change (commit 9b58078) and after it (commit d6ff66a) was run at each
corner through `signoff sim signoff/lansi.toml adc16 --corner CORNER --samples 0`, each pair at the same
time, on 2026-12-25. Every row holds at every corner as before, with the same codes at tt and ss_cold.

.. list-table:: adc16 before and after, one ngspice thread a run
   :header-rows: 1

   * - Corner
     - code_error_lsb
     - inl_lsb
     - reversals
     - power_uw
     - CPU before / after (s)
     - Wall before / after (s)
   * - tt
     - 1.267 / 1.267
     - 0.750 / 0.750
     - 0 / 0
     - 169.14 / 169.08
     - 1175 / 728
     - 1181 / 731
   * - ss_cold
     - 0.947 / 0.947
     - 0.557 / 0.557
     - 0 / 0
     - 151.12 / 151.02
     - 1306 / 840
     - 1313 / 843
   * - ff_hot
     - 0.947 / 0.947
     - 0.566 / 0.557
     - 0 / 0
     - 189.74 / 189.55
     - 1313 / 747
     - 1319 / 750

The run takes 57 to 64 % of its earlier time at trtol 7. The deck that keeps trtol 1 above 27 C (the one
committed with this note's section "Kept") was run at ff_hot in the same way on 2026-12-25. It gave the sixteen codes of the run at reltol 2e-5, code_error_lsb 0.947, inl_lsb 0.566,
no reversal and 189.73 uW, in 1246 s of CPU time with about fifteen other simulations on the machine.

A copy of that deck that converts the sixteen currents in reverse order, run at ff_hot in the same way,
gave the codes of the run at reltol 2e-5 in the usual order at trtol 7, and the code of 0.707 uA one
lower (11) at trtol 1,
with inl_lsb 0.557 and 188.96 uW. That code lies on its transition and follows small differences of the
solver either way. The probed copy of 9b58078 was then run in reverse order at ff_hot, at reltol 2e-5
and at trtol 7 with the marks and a largest step of 5 ns. The run at reltol 2e-5 gave 11 at 0.707 uA, and
the run at trtol 7 gave 12. Memory B's cycle-1 residue differed most at the three lowest currents, now
the last three conversions (+10.5, +11.5 and -19.3 nA at 1.21, 0.71 and 0.2 uA, against 2.1 to 8.9 nA at
the others, the largest of them 8.9 nA in the first conversion at 7.8 uA), and the worst input-referred
difference was 10.5 nA (0.17 LSB). The largest solver error at ff_hot therefore follows the low input
currents, not the start of the run. The held currents were compared in the same way as above.
