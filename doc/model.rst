Real-number model
=================

The model (model/lansi_model.sv) is the analog part of lansi as one SystemVerilog module of real
numbers, driven by the unchanged controller rtl/lansi_ctrl.sv in Icarus. Its parameters are fitted at
each corner and mismatch sample from ngspice simulations of the stage, with si_memory extracted from its
layout and the other blocks as schematics. The model bench, `python3 -m lansi.model`, makes those
simulations, fits the parameters, runs the model and prints the figures of the rows dnl, missing_codes,
enob and model_agreement.

Equations
---------

Every current is a signal current x in uA, the memory current less the standing current J = 4 uA, so the
memory range of 2 to 14 uA is x = -2 to 10 uA. In cycle 0 memory A samples the input current. In every
other cycle the sampling memory takes the residue of the held current h with the digit d from the
comparators:

.. code-block:: text

   r = doubler_gain * h + doubler_offset - sub(d),   sub(0) = 0, sub(1) = sub1, sub(2) = sub2
   d = [h > thr_lo] + [h > thr_hi], latched at the clock fall

When a memory opens it keeps what it sampled, s, plus its hold error and a noise draw:

.. code-block:: text

   held = s + hold_c0 + hold_c1 s + hold_c2 s^2 + hold_c3 s^3 + N(0, noise)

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
   * - hold_c0 to hold_c3
     - 0
     - memory B of the whole stage: sampled against held current at six residues (2.2 to 14.1 uA),
       each made by memory A holding with the digit that the comparators set, cubic least squares
   * - doubler_gain, doubler_offset, sub1, sub2
     - 2, 0, 4, 8
     - dc sweeps of an ideal held current into the doubler with the digit forced to 0, 1 and 2, memory A
       taking the residue, in steps of 0.05 uA; one least-squares line for all three, points with memory
       A inside 2 to 14 uA
   * - thr_lo, thr_hi
     - 3, 5
     - the same sweep with the digit 0, in steps of 0.02 uA on its rising half where both comparators
       decide: the held current at which each comparator's input node IN crosses the output of its
       input inverter (INB); the latch's own offset is left out
   * - noise
     - 0
     - .noise at 8 uA, 100 kHz to 10 GHz, Sparse solver: memory A taking the residue (the noise
       of its gate against its reference gate referred to its current through the dc gain from the
       residue node) and memory A holding with its gates forced (its current noise doubled and shaped
       by the same gain); the rms sum

The doubler is drawn for a gain of 2.025 (see the note "Doubler gain raised without its standing
source"), so its fitted gain sits near that value and not near 2. Both memories share one hold error, and the input
sample of cycle 0 takes the hold error of the residue path, because the model has one memory
characteristic. The model keeps no memory of earlier samples, so incomplete settling from one residue
to the next is left out; the stage check below takes each of its points after a step of 6 to 12 uA.

Bench
-----

The bench runs one ngspice deck (model/fit.sp) for the sweeps, the noise and the stage transient, so that
every analysis sees one mismatch draw, and the Sparse solver throughout because KLU breaks .noise.
The stage transient takes steps of up to 1 ns; when ngspice stops it on a time step too small, the
bench prints so and runs the deck again with steps of up to 0.5 ns, then 0.25 ns (note "Model bench
stopped by a time step in one sample").
From the fit it runs the model with the controller (model/tb_convert.sv):

- dnl_lsb and missing_codes from a ramp of 4864 conversions over -0.5 to 9 uA (32 hits a code), with
  the noise left out so that the code widths show the stage alone. The ramp overdrives both ends, so that
  a sample whose digit sources or offset move the whole transfer still reaches both end codes, which
  are left out of the figures; a ramp that misses either end code stops the bench.
- enob from 4096 conversions of a sine of 67 cycles, 3.98 uA around 4 uA, with the fitted noise and the
  seed of the sample, by a three-parameter sine fit. It is an estimate, because the noise is one white
  draw a sample sized from .noise.

At tt without mismatch the same transient carries three more stage points, with memory B taking about
2, 8 and 14 uA (1.93, 7.95 and 13.77 uA in the run below). The model (model/tb_stage.sv), given memory A's held current from the transistors, forms memory
B's held current, and residue_error_lsb is the worst difference. At the other corners and samples the
check is not run, and the bench says so in a line of its output. A failed simulation, a garbled or
missing data file or a failed fit ends the bench with exit status 1.

Results
-------

The figures below come from the model bench in the sign-off run of .ci/run on commit afe287a on
2026-12-24 (the run without mismatch and eight fixed-seed samples at each corner), with si_memory
extracted and the other blocks as schematics. Every run's stage transient ran with its first largest
step of 1 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - dnl_lsb, eight samples
     - at most 0.75
     - 0.05 to 0.33
     - 0.10 to 0.33
     - 0.05 to 0.55
   * - missing_codes, eight samples
     - 0
     - 0
     - 0
     - 0
   * - dnl_lsb, no mismatch
     -
     - 0.16
     - 0.10
     - 0.08
   * - enob (stretch), no mismatch, estimate
     - 6.5
     - 5.29
     - 5.29
     - 5.29
   * - residue_error_lsb, no mismatch
     - 0.25
     - 0.19
     -
     -
   * - sampled noise, no mismatch (nA rms)
     -
     - 48
     - 47
     - 47

The sampled noise splits into 31, 27 and 31 nA from the memory taking the residue and 37, 38 and 35 nA
from the holding memory at tt, ss_cold and ff_hot. It is more than twice the 20 nA of the architecture's
budget, which is why enob falls short (see the note "Sampled noise above its budget").

The planted fault tests/faults/digit_source_wide.patch draws the doubler's high digit source 8.5 um
wide instead of 8 um, so that sub2 rose from 8.053 to 8.286 uA at tt. On a patched copy the bench gave
a DNL of 1.16 LSB at tt without mismatch and 0.44 to 1.20 LSB over the eight samples at tt, three of them
above the limit, so the dnl row fails. A doubler output unit drawn 6% smaller (gain 1.994, about -1.5%)
gave only 0.36 LSB at tt without mismatch, because in the 7-bit code a gain error of -0.75% costs about
0.23 LSB of DNL (ideal comparators, the model and a separate calculation agreeing), and was not kept as
the fault.

`make model` runs the bench at tt, and lansi/model_report.py draws the model's transfer and linearity
from its ramp into doc/img/:

.. image:: img/model_transfer.png
.. image:: img/model_linearity.png

It also converts the sixteen currents of the adc16 bench with the model fitted at tt and prints the
worst difference from the transistors' codes in tests/cases/adc16_tt.dat, which come from the present
circuit. In make model on 2026-12-24 the model read the same code at 0.2 uA, one code below the
transistors at the next fourteen currents and two codes below at 7.8 uA (124 against 126), so the worst
difference is 2 LSB. The model has no input path of its own, and memory A takes the input with the residue path's hold error.
