Design review
=============

The architecture was reviewed before design by reviewers who had no part in it and worked from the
requirements and the plan alone. They worked concrete cases by reading and hand calculation, without circuit
simulation. Each finding below has been fixed in the plan, and the last column names what now covers it in this
project, or says plainly that nothing does yet.

A second review of the plan later added the cases listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 40 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - fatal
     - At ss_cold the sampled nodes sit at 0.45 to 0.6 V, where an NMOS switch driven to 1.14 V has a
       threshold near 0.75 V. Long switches that do close carry about 15 times the charge, about 55 nA
       of signal-dependent hold error.
     - S1, S2 and the IIN steering are constant-VGS bootstrapped or static transmission gates.
       Steering switches that only carry current may be long-channel.
     - hold and cft at tt, ss_cold and ff_hot. hold also prints the bootstrapped gate-source voltage of
       S1 and S2. hold at the crossing ff, 1.14 V, 85 C gives 18.2 nA, si_memory extracted (document
       "Range crossings", run of 2026-12-24).
   * - DR-2
     - fatal
     - With Io = 1 uA the follower gate sits 80 to 110 mV from the memory gate at 4 uA, so S1 and S2
       inject different charge (66 % reduction at tt).
     - Io = J + FS/2 = 8 uA with M3 the size of Mm, so both gates sit at one voltage at midscale.
     - cft at every corner.
   * - DR-3
     - fatal
     - Vref tracked VDDA, and in hold the finite output resistance of Io and M3 moved VS, giving 50 to
       65 nA of held current against the 31 nA limit.
     - Vref and the cascode bias filtered by rppd and MIM (3 us), Io and M3 cascoded.
     - ripple at 50 mV (binding) and 100 mV (stretch), every corner. The row is not met yet and is on
       the pending list, because each 1 ns edge still reaches VS through M4.
   * - DR-4
     - fatal
     - Test mode enabled ITEST only while the chosen memory held inside a 2 us frame, so an averaging
       meter read 12.5 to 87.5 % of the held current.
     - The controller runs to TSTAGE once and freezes with that memory holding and the test mirror on.
       A new TEST edge re-arms it.
     - The logic testbench checks the freeze at every TSTAGE value and its re-arming. testpin checks
       the mirror at 1, 4 and 7 uA on a block bench, and make testmode reads ITEST on the whole circuit
       from 0.5 to 100 us after the freeze at every corner.
   * - DR-5
     - serious
     - With the subtraction applied before the decision the sampling memory carried -1 to 15 uA and cut
       off below 0.5 uA of signal.
     - The sampling memory joins the residue node after the digit, and a replica loads the node before.
     - adc16 at every corner, inputs 0.2 to 7.8 uA.
   * - DR-6
     - serious
     - At ff_hot the memory's gate-source voltage is only 0.23 to 0.37 V, so one fixed cascode bias
       cannot keep Mm and its cascode saturated from 1 to 13 uA.
     - J = 4 uA (2 to 14 uA), Mm and M3 at L = 0.3 um, cascode gate from a replica at midscale.
     - hold prints both saturation margins over the range and both phases at every corner.
   * - DR-7
     - serious
     - In cycle 0 the photodiode capacitance joins the memory's diode node (81 ns at zero input with
       5 pF), and a break-before-make gap lets the pin discharge.
     - Make-before-break steering between memory A and an identical replica. Benches use 2 pF with
       100 Mohm, and the datasheet states 2 pF as the largest source capacitance.
     - adc16 and convert with that source.
   * - DR-8
     - serious
     - During sampling the memory hangs its gate capacitance on VS, and with Io = 1 uA the follower
       had 35 to 45 degrees of phase margin.
     - Io = 8 uA and a Miller capacitor from M4's gate to VS.
     - fvf at 0, 8 and 15 uA, both phases, every corner.
   * - DR-9
     - serious
     - DNL is about 30 times the radix error, and the 0.27 % ratio target forced slow devices.
     - Ratio budget 0.4 % one sigma with rppd degeneration. Settling is checked at the lowest current.
     - The model bench fits the ratio at every corner and mismatch sample, and dnl and missing_codes
       judge the model over eight samples at each corner. The doubler's gain was set to 2.025 for DNL
       margin. Settling at the lowest current is checked by settle, the case of RV-4, against the
       design's budget of 0.1 LSB (6.25 nA), a row of the project's own judged at ff_hot. It is missed:
       17.0 nA at ff_hot, 14.0 nA at tt and 17.0 nA at ss_cold (signoff sim signoff/lansi.toml settle
       --corner CORNER --samples 0, commit 6f0ecb5, 2026-12-24, si_memory extracted), and the row is on
       the pending list (note "Residue sample not settled at the ends of the range").
   * - DR-10
     - serious
     - The noise estimate counted one gate, about 25 nA input-referred and ENOB near 6.25.
     - Io = 8 uA, both gates budgeted, sampling bandwidth limited to what settling needs.
     - The model bench's .noise estimate, 48 nA rms at tt, is more than twice the budget, and the enob
       stretch row is missed (about 5.3).
   * - DR-11
     - serious
     - adc16 takes 5 to 30 minutes a corner, and a fault on a long row would rerun it at every corner.
     - adc16 sets its minutes and its first working run is timed. Circuit faults aim at short rows.
     - .ci/run prints its own wall time. The adc16 times are in the datasheet's verification section.
       Two planted faults stand, each aimed at a short row: a doubler compensation capacitor drawn
       small (caught by doubler_pm) and one gate capacitor of si_memory drawn smaller than its twin
       (caught by LVS). A digit source of the doubler drawn wide moves the model's DNL (caught by dnl_typ, the
       model's DNL at tt without mismatch),
       and a digit weighted twice in the controller is caught by the logic testbench.
   * - DR-12
     - minor
     - The seven-digit sum runs to 254, so truncating it overflows, and plain truncation gives 50 at
       3.2 uA.
     - Code = (S + 1) >> 1, with a fixed offset of -0.25 LSB.
     - The logic testbench checks known digit sums and 3.2 uA giving 51. make typ IIN=3.2u runs
       the whole circuit.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 40 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - SR-1
     - A test freeze or a long reset stops the clock phases, so the bootstrap capacitors droop. The
       input replica's switch could open and let the photodiode pull IIN below VSS, and the first
       sample after the freeze could be taken by a switch that never recharged.
     - The input replica path is a static transmission gate that stays on through a freeze and through
       reset. The controller runs one discarded conversion after reset and before each test run, and no
       memory samples in a freeze.
     - The logic testbench checks the discarded conversions and that neither memory samples in a
       freeze. make testmode starts the whole circuit with the bootstrap capacitors discharged and
       freezes it at TSTAGE = 1, at 1, 4 and 7 uA at tt, ss_cold and ff_hot.

Supply rejection review
-----------------------

After the first circuit missed the supply-ripple row, the plan was revised to refer the memory side to
VDDA, and the revision was reviewed in the same way. Its findings RV-1 to RV-5 are listed here.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 40 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - fatal
     - In cycle 0 the photodiode's 2 pF sits on memory A's gate node, so a supply edge steps Mm's
       gate-source voltage by about 43 mV, 3.5 uA at the opening.
     - Not in the circuit. A cascoded NMOS common-gate pair at the pin, with its gates filtered to VSS
       and the same pair on the replica path, was built in the third supply-ripple attempt and taken out
       again: at the pin level that it leaves the standing-current sink loses accuracy and adc16 missed
       the conversion rows (note "Common-gate pin path and the standing current"). Memory A reaches the
       pin through the static transmission gate, so the case stands.
     - ripple: memory A samples the pin through si_input with the 2 pF, 100 Mohm photodiode, edges swept
       over the end of cycle 0, printed as ripple.shift_input_na. The row is missed.
   * - RV-2
     - fatal
     - The holding cascode's gate-drain overlap and drain junction land on HIN (about 0.7 fC an edge,
       40 nA), which no listed measure touched.
     - Not fixed structurally. The doubler's regulator pairs now sit in a well filtered from VDDA, which
       cut the stage's share of the ripple from 245 nA to 26 nA. The holding cascode is unchanged.
     - ripple at 2 to 3 uA and 13 to 14 uA, and the split runs with one group of blocks on a quiet
       supply recorded in the notes on the second and third supply-ripple attempts.
   * - RV-3
     - serious
     - The budget rows add up to more than the limit, and the measured S2 removal was 44 %.
     - Three attempts are recorded with their figures, and the row stays on the pending list with its
       best figure at each corner.
     - ripple at low and high memory current, the notes on the three supply-ripple attempts.
   * - RV-4
     - serious
     - 1 pF gate capacitors leave 3.4 time constants in the residue window at 2 uA.
     - The gate capacitors stay at 0.3 pF.
     - adc16 at 0.2 and 7.8 uA, and settle: memory B's residue stepped from 14 to 2 uA and from 2 to
       14 uA of memory current, with memory A, the doubler and the comparators setting it, read 115 ns
       after the join against its settled value. At ff_hot the error is 17.0 nA (2 to 14 uA) and
       16.1 nA (14 to 2 uA) against 6.25 nA, from the run named at DR-9, so the case stands and
       residue_settling is pending.
   * - RV-5
     - serious
     - With the memory referred to VDDA the hold stack moves with the square wave, so at ss_cold the
       cascode margin shrinks to 14 mV in the low half of the ripple.
     - The hold bench drives the memory over J + 0 to J + 8 uA at every corner and repeats 14 uA with
       VDDA 25 mV low, printing both saturation margins there.
     - hold: mm_margin_low_v and mc_margin_low_v at every corner.

Review of the landed macro
--------------------------

The macro as landed (si_memory drawn and extracted, the model, the logic and the flow built) was
reviewed in the same way, from its netlists, benches, model bench, documents and one CI run. Its
findings RV-6 to RV-17 are listed here. Most of those that concern the test mirror, the supply ripple
and the start of the hold bench are not covered yet, and the table says which. RV-18 and RV-19 were found
later, on the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 40 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-6
     - serious
     - ITEST is the difference of two copies of 7 to 13 uA, so at 1 uA their mismatch gives up to
       20.9 % against 2 %.
     - Not in the circuit yet. ITEST is to become a 1:1 copy of the held memory current, with the
       shift source off while frozen.
     - Not covered. test_pin_mismatch is pending at 0.39 to 20.9 %.
   * - RV-7
     - serious
     - The testpin bench feeds the test mirror from ideal sources and subtracts a nominal 4 uA, so J's
       own mismatch never reaches the figure.
     - Not built yet.
     - Not covered. testpin still runs with ideal bias sources.
   * - RV-8
     - serious
     - The ripple bench's offsets put no edge 1 to 9 ns before an opening, where VR, the follower and
       the bootstraps still move.
     - Not built yet (a fine sweep outside CI, and its worst positions in CI).
     - Not covered. ripple runs its eight offsets.
   * - RV-9
     - serious
     - The hold figure at ss_cold depends on where the bench starts the bias filters (27.7 to 35.1 nA
       against 30 nA).
     - VREF has no filter resistor. The hold bench still starts VCP at its DC level.
     - In part. hold_error_conversion reads memory A in adc16, 0 to 8 uA, every corner.
   * - RV-10
     - serious
     - The model has no input path, and the stage check forces memory A to the transistors' current,
       so model_agreement cannot see the model read one to two codes below the transistors.
     - The model bench simulates si_input with the 2 pF, 100 Mohm photodiode in one transient in which
       the memories alternate as in a conversion. Memory A takes pin currents of 0.2, 2.6, 4.0, 7.8 and
       5.4 uA, and a cubic fits the input path's transfer, its offset against the ideal J included. The
       model converts through it, and the stage check starts from the pin.
     - model_agreement at tt, from the pin at 0.2, 4.0 and 7.8 uA. make model converts the sixteen
       adc16 currents with the model fitted at tt and compares them with a fresh adc16 run at tt. The
       worst difference was 1 code, one code low at eight currents (make model on commit ce3a14a,
       document "Real-number model", section "Results").
   * - RV-11
     - serious
     - One straight line for the stage leaves a misfit of 41 to 52 nA under mismatch, and nothing
       bounds it.
     - The stage fit has a cubic of the held current and a curvature per digit, and the fit's worst
       misfit is printed as model.stage_misfit_lsb in every run.
     - stage_misfit, a row of the project's own at 0.1 LSB, over the dnl row's runs at every corner
       and sample. The three stage check points run in every model run.
   * - RV-12
     - serious
     - CI takes 253 CPU-minutes, more than a two-core machine finishes in 120 minutes.
     - A budget of 150 CPU-minutes, allotted bench by bench.
     - .ci/run under /usr/bin/time on a clean clone, recorded bench by bench in document "CI time":
       160.3 CPU-minutes and 1745 s of wall time on commit d368531, over the budget, with the
       whole-circuit test-pin bench added; adc16, the model bench and ripple are over their allotments
       (note "CI above its CPU budget"). Open.
   * - RV-13
     - serious
     - A test mirror that copies the doubler's input also copies the comparators' 2 uA shift.
     - Not in the circuit yet (the shift source off while frozen).
     - Not covered.
   * - RV-14
     - serious
     - A zero-input reading gives J only at TSTAGE 0, and the bench reads memory A in cycle 0 only.
     - Not built yet (the tester's reference at TSTAGE 0, and the bench at TSTAGE 0, 1 and 2).
     - Not covered.
   * - RV-15
     - serious
     - A sink of J on memory A's own terminal stays on in every cycle and cuts memory B off for
       inputs under 3 uA.
     - Not in the circuit. Memory A reaches the pin through the static transmission gate (RV-1).
     - Not covered.
   * - RV-16
     - serious
     - None of the three supply-ripple attempts touched the stage terms, which gave 376 of 396 nA at
       tt.
     - Not built yet (a fourth attempt on the doubler's cascode loops and HIN).
     - Not covered. supply_ripple is pending.
   * - RV-17
     - minor
     - With 0.5 uA of keep-alive the pin's time constant at zero input is 110 to 160 ns.
     - Not in the circuit, which has no keep-alive current.
     - Not covered.
   * - RV-18
     - serious
     - Whole circuit at 1 uA: ITEST missed held less (sampled less IIN) by 2.96 % (tt), 5.67 % (ff_hot).
     - Copy drain regulated, return sink at the pin's level. That reading also counts the pin's settling.
     - test_pin_circuit. test_pin_input stays open.
   * - RV-19
     - minor
     - The datasheet left out that VCP settles after power-up, later than the discarded conversion, and
       where in the hold phase the hold error is read.
     - Timing and the hold row now state both.
     - Documents alone, no run.
