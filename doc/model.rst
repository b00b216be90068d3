Real-number model
=================

The model (model/lansi_model.sv) is the analog part of lansi as one SystemVerilog module of real
numbers, driven by the unchanged controller rtl/lansi_ctrl.sv in Icarus. Its parameters are fitted at
each corner and mismatch sample from ngspice simulations of the input path and the stage, with si_memory
extracted from its layout and the other blocks as schematics. The model bench, `python3 -m lansi.model`,
makes those simulations, fits the parameters, runs the model and prints the figures of the rows dnl,
missing_codes, enob, model_agreement and stage_misfit.

Equations
---------

Every memory current is a signal current x in uA, the memory current less the standing current J that
the pin's sink carries at that corner and sample, so the memory range of 2 to 14 uA is x = 2 - J to
14 - J. In cycle 0 memory A takes the pin current i through the input steering and holds

.. code-block:: text

   x = input_c0 + input_c1 i + input_c2 i^2 + input_c3 i^3 + N(0, noise)

In every other cycle the sampling memory takes the residue r of the held current h with the digit d
from the comparators:

.. code-block:: text

   r = doubler_gain h + doubler_c2 h^2 + doubler_c3 h^3 + doubler_offset - sub(d)
       + residue_c2 r^2 + residue_c3 r^3
   sub(0) = 0, sub(1) = sub1, sub(2) = sub2
   d = [h > thr_lo] + [h > thr_hi], latched at the clock fall

The terms in r stand for the doubler's output moving with the level of the residue node. They are
small, and the model solves for r by twenty fixed-point steps. When memory M (A or B) opens on a
residue s it holds

.. code-block:: text

   s + hold_m_c0 + hold_m_c1 s + hold_m_c2 s^2 + hold_m_c3 s^3 + N(0, noise)

The draw comes from $dist_normal with the seed of the plusarg +seed=N (default 1).

Parameters
----------

The parameter file is named by +params=PATH and holds one `name value` pair a line. Every name below is
required, and a missing, unknown or repeated name stops the simulation.

.. list-table::
   :header-rows: 1

   * - Name
     - Ideal
     - Fitted from
   * - input_c0 to input_c3
     - 0, 1, 0, 0
     - memory A's held signal after each of the five cycle-0 samples of the transient, against the pin
       current, cubic least squares
   * - hold_a_c0 to hold_a_c3
     - 0
     - memory A's sampled and held pairs of the transient: one residue and the five input samples. The
       input samples share the cubic's shape and take a constant of their own (hold_a_pin_shift_na),
       because memory A opens on them with the pin's 2 pF on its drain
   * - hold_b_c0 to hold_b_c3
     - 0
     - memory B's five sampled and held residues of the transient, cubic least squares
   * - doubler_gain, doubler_offset, doubler_c2, doubler_c3, residue_c2, residue_c3, sub1, sub2
     - 2, 0, 0, 0, 0, 0, 4, 8
     - dc sweeps of an ideal held current into HIN with the digit forced to 0, 1 and 2, memory A taking
       the residue, in steps of 0.2 uA; one least-squares fit for all three digits over the points with
       memory A inside 2 to 14 uA. Its worst misfit is stage_misfit_lsb
   * - thr_lo, thr_hi
     - 3, 5
     - the same sweep with the digit 0, in steps of 0.02 uA on its rising half where both comparators
       decide: the held current at which each comparator's input node IN crosses the output of its
       input inverter (INB); the latch's own offset is left out
   * - noise
     - 0
     - .noise at 8 uA, 100 kHz to 10 GHz, Sparse solver: memory A taking the residue (the noise of its
       gate against its reference gate referred to its current through the dc gain from the residue
       node) and memory A holding with its gates forced (its current noise doubled and shaped by the
       same gain); the rms sum

The doubler is drawn for a gain of 2.025 (see the note "Doubler gain raised without its standing
source"), so its fitted gain sits near that value and not near 2. The model keeps no memory of earlier
samples, so incomplete settling from one residue to the next is left out, and so is the dependence of an
input sample on the level that memory A held before it (about 1.5 nA per uA of difference at tt).

Bench
-----

The bench runs one ngspice deck (model/fit.sp) on the bias cell, the phase generator, both memories,
si_input with the photodiode (2 pF and 100 Mohm on the pin, as in the whole-circuit testbenches), the
doubler, both comparators and the test mirror, so that every analysis sees one mismatch draw. The
Sparse solver is used throughout because KLU breaks .noise. The controller's outputs are piecewise-linear
sources with 1 ns edges behind 1 kohm. The deck runs in this order:

#. an operating point with memory A taking the pin at zero photodiode current, which gives J (the
   current through memory A less what the photodiode's 100 Mohm carries);
#. the dc sweeps of the stage and the comparators;
#. an operating point with memory B taking a residue of 3.75 uA with the digit 1, whose gate levels start
   the transient;
#. both .noise runs;
#. the transient below, with steps of up to 1 ns. When ngspice stops it on a time step too small, the
   bench keeps the log as fit_1n.log, prints so and runs the deck again with steps of up to 0.5 ns, then
   0.25 ns (notes "Model bench stopped by a time step in one sample" and "Retry of the fit deck voided by
   its own message").

In the transient the memories alternate as in a conversion, the digits come from the comparators, and
each cycle gives the sampled and held pair of the memory that opens at its end:

.. list-table::
   :header-rows: 1

   * - Cycle
     - Memory A
     - Memory B
     - Pair read
   * - first (from its clock fall, 130 ns)
     - takes a residue of about 3.5 uA
     - holds from the gate levels above
     - memory A, residue
   * - 1, 3, 5, 7, 9
     - holds
     - takes the residue
     - memory B, residue
   * - 2, 4, 6, 8, 10
     - takes the pin (cycle 0) at 0.2, 2.6, 4.0, 7.8 and 5.4 uA
     - holds
     - memory A, input
   * - 11
     - holds
     - takes the residue
     - none (the run ends with memory A's last held input)

A sampled current is read 2 ns before the memory opens, and its held current 2 ns before the end of the
next cycle, after the other memory has taken the residue node or the pin for at least 113 ns. A held
current moves by up to 27 nA while the other memory is idle, early in the cycle, and only its value at
the end of the cycle forms a residue (note "Hold points read while the other memory idled").

Each pin current is set 5 ns after the cycle 0 before it, 490 ns before memory A opens on it. The pin's
2 pF settles through the replica with a time constant of 40 to 50 ns at tt, ss_cold and ff_hot, so the
step is about ten time constants old when it is sampled. The first pin current is set at the start of
the run and sits on the replica through two cycles.

From the fit the bench runs the model with the controller (model/tb_convert.sv):

- dnl_lsb and missing_codes from a ramp with the noise left out, so that the code widths show the stage
  alone. A coarse scan of the model from -2 to 10.5 uA in 20 nA steps finds the highest input below
  mid-scale that gives code 0 and the lowest above it that gives code 127, and the ramp runs from 4 LSB
  below the first to 4 LSB above the second, 32 conversions a code (4260 at tt without mismatch). It so
  reaches both end codes in a sample whose digit sources or offset move the whole transfer, and stays
  clear of the folds 1.2 to 1.4 uA beyond them, where the model's codes return to 1 and to 126. The end
  codes are left out of the figures, and a scan that misses either end code stops the bench.
- enob from 4096 conversions of a sine of 67 cycles, 3.98 uA around 4 uA, with the fitted noise and the
  seed of the sample, by a three-parameter sine fit. It is an estimate, because the noise is one white
  draw a sample sized from .noise.

The stage check starts from the pin in every run. For the pin currents 0.2, 4.0 and 7.8 uA the model
(model/tb_stage.sv) takes the same pin current into memory A, forms the digit and memory B's held
residue, and residue_error_lsb is the worst difference from memory B's held current in the transient.
The check's memory B pairs are also fit points of memory B's hold transfer, so the check covers the
input path, the digit and the stage from the dc sweeps against the transistors, and the hold fit only
through its misfit. The row model_agreement judges the figure at tt without mismatch.

The bench also prints standing_ua (J), input_offset_na (memory A's held current at zero pin current
less the ideal J of 4 uA), the fit's own misfits and the split of the sampled noise. A failed simulation,
a garbled or missing data file, a standing current outside 3 to 5 uA or a failed fit ends the bench
with exit status 1.

Results
-------

The figures below come from the model bench's runs in the CI run on commit 343c8f2 on 2026-12-25
(signoff run signoff/lansi.toml, eight samples at each corner), with si_memory extracted and the other
blocks as schematics. Two runs, sample 1 at tt and sample 4 at ss_cold, stopped on a time step with steps
of up to 1 ns and ran again with steps of up to 0.5 ns (166 and 173 s); the others took 73 to 89 s, up to
eight runs at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - dnl_lsb, eight samples
     - at most 0.75
     - 0.25 to 0.59
     - 0.26 to 0.56
     - 0.15 to 0.85
   * - missing_codes, eight samples
     - 0
     - 0
     - 0
     - 0
   * - stage_misfit_lsb, eight samples
     - at most 0.1
     - 0.005 to 0.021
     - 0.004 to 0.030
     - 0.030 to 0.057
   * - dnl_lsb, no mismatch
     -
     - 0.36
     - 0.33
     - 0.22
   * - stage_misfit_lsb, no mismatch
     -
     - 0.005
     - 0.005
     - 0.045
   * - enob (stretch), no mismatch, estimate
     - 6.5
     - 5.26
     - 5.41
     - 5.34
   * - residue_error_lsb, no mismatch
     - 0.25 at tt
     - 0.08
     - 0.08
     - 0.35
   * - standing_ua, no mismatch
     -
     - 4.021
     - 3.990
     - 4.038
   * - bench run time, no mismatch (s)
     -
     - 88
     - 89
     - 83

Over the eight samples J spread from 3.86 to 4.26 uA at tt, 3.81 to 4.27 uA at ss_cold and 3.89 to
4.25 uA at ff_hot, and input_offset_na from -114 to 291 nA, -169 to 288 nA and -89 to 270 nA, which the
model takes through its input transfer. The dnl row's worst figure is 0.85 LSB in ff_hot sample 1, above
the limit (note "DNL of one mismatch sample at ff_hot"). At ff_hot the stage check reads memory B 22 nA
higher than the model at 4.45 uA, the residue of the pin at 0.2 uA, where a residue taken at low current
settles most slowly.

The planted fault tests/faults/digit_source_wide.patch draws the doubler's high digit source 8.5 um
wide instead of 8 um. On a patched copy of commit a07579c with the retry of the next commit (signoff
sim of model at tt with eight samples, 2026-12-24), sub2 rose from 8.05 to 8.28 uA without mismatch and
the DNL was 1.02 LSB there, and 0.56 to 1.04 LSB over the eight samples. Samples 2, 5, 6 and 8 (1.04,
0.83, 0.86 and 0.97 LSB) are above the limit, so the dnl row fails at tt. Sample 2 stopped on a time step
at 1 ns and ran with steps of up to 0.5 ns. In signoff/lansi.toml the fault is aimed at dnl_typ, a row of
the project's own that judges the same figure in the one run at tt without mismatch, where the patched
copy gave 1.02 LSB. That costs one run of the bench in place of the 27 of the locked dnl row.

`make model` runs the bench at tt and, beside it, the adc16 bench at tt (signoff sim with --samples 0 into
build/model-adc16). lansi/model_report.py draws the model's transfer and linearity from the ramp into
doc/img/, converts the sixteen currents of that adc16 run with the model fitted at tt and prints the
worst difference from the transistors' codes.

.. image:: img/model_transfer.png
.. image:: img/model_linearity.png

In make model on commit 343c8f2 on 2026-12-25 the adc16 run at tt took 14 minutes and met its rows
(worst code error 1.41 LSB, 178 uW). The model read the same code as the transistors at eleven of the
sixteen currents and one code below at the other five (2.23, 2.73, 3.24, 6.79 and 7.29 uA), so the worst
difference is 1 LSB. The model bench beside it took 77 s.
