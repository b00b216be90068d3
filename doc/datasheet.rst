lansi datasheet
===============

lansi is a 7-bit current-mode cyclic ADC hard macro on IHP SG13G2. It converts a monitor-photodiode
current of 0 to 8 uA at 500 kS/s from a 1.2 V supply. Conversion control is a small synchronous controller.
The analog part is built from switched-current (SI) memories whose clock feedthrough is cancelled by a
flipped voltage follower and a reference switch, following the technique of C. Sawigun and W. A. Serdijn,
"0.75 V micro-power SI memory cell with feedthrough error reduction", Electronics Letters, 2008, sections
"Voltage-feedthrough cancellation" and "Low-voltage micro-power SI memory".

Every figure in this datasheet names the run that made it and says whether it comes from the schematic
or from the extracted layout. si_memory is drawn and extracted; the other blocks are schematics.

Operation
---------

One conversion takes eight cycles of the 4 MHz clock CLK. In cycle 0 memory A samples the input current on
top of a standing current J of 4 uA. In each of cycles 1 to 7 one memory holds the stage value x while the
other samples the residue 2x - d (FS/2), where FS = 8 uA and d is a 1.5-bit digit (0, 1 or 2) from two
current comparators at x = 3 uA and x = 5 uA. The memories swap roles every cycle. The controller forms the
sum S of the seven digits weighted 64 down to 1 and outputs CODE = (S + 1) >> 1. The comparators'
redundancy tolerates up to 1 uA of comparator error, so only the doubler's ratio and the subtraction
current set the linearity.

The full scale equals twice the reference current IREF, so the code is ratiometric to IREF. There is no
trim, so every error below is untrimmed.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA
     - supply
     - analog supply, 1.14 to 1.26 V
   * - VDDD
     - supply
     - logic supply, same range
   * - VSS
     - ground
     - the one ground and substrate tie
   * - IIN
     - input
     - photodiode current, 0 to 8 uA, flowing out of the pin into the photodiode cathode. The pin sits
       near 0.57 V. The largest source capacitance is 2 pF.
   * - IREF
     - input
     - 4 uA reference current into the pin
   * - ITEST
     - output
     - copy of the held stage current, sunk from a pin held at 0.6 V while test mode is frozen, and
       leakage alone otherwise (given under Performance)
   * - CLK
     - input
     - 4 MHz clock (VDDD levels)
   * - RST_N
     - input
     - asynchronous reset, active low
   * - TEST
     - input
     - test mode request, acting on its rising edge
   * - TSTAGE[2:0]
     - input
     - the cycle whose held current ITEST shows, latched when the rising edge of TEST has passed the
       controller's synchroniser, two clock edges after it
   * - CODE[6:0]
     - output
     - last result, updated with VALID
   * - VALID
     - output
     - high for one clock cycle when CODE is new

Timing
------

.. list-table::
   :header-rows: 1

   * - Time in the cycle
     - Event
   * - 0
     - CLK rises. The sampling memory's switches open before anything else moves.
   * - about 5 ns
     - after a break-before-make gap the other memory drives the doubler and the comparators reset
   * - 125 ns
     - CLK falls. The comparators latch on the held current.
   * - about 135 ns
     - the digit has switched the subtraction, and the sampling memory joins the residue node

After RST_N is released the controller runs one discarded conversion before the first VALID, because the
bootstrapped switch drives start without charge. Cycle 0 of that conversion starts at the third rising edge
of CLK after the release. After power-up VCP settles through its 1 Mohm and 3 pF filter, and codes given
before then can be wrong. The discarded conversion does not cover that settling. A result appears on CODE with VALID during cycle 0 of the following conversion,
once every 2 us, and CODE holds until the next VALID.

Test mode
---------

In test mode the conversion stops in one cycle with that cycle's memory holding, and the test mirror
copies the held stage current into ITEST, so that a tester can read a stage current as a DC current.

A rising edge of TEST latches TSTAGE two clock edges later, once it has passed the synchroniser. The running conversion finishes, one discarded conversion runs, and
the next conversion stops in cycle TSTAGE (1 for TSTAGE = 0) with that cycle's memory holding and the test
mirror on. The freeze starts at the rising edge of CLK that begins that cycle and lasts while TEST stays
high. CLK keeps running during the freeze. When TEST falls one discarded conversion runs and normal
conversion resumes, and a new rising edge of TEST repeats the sequence.

ITEST is the held stage current x, the current that the frozen memory holds less the standing current J.
In cycle 1 memory A holds the input sample, so with TSTAGE = 1 J is the current of the pin's sink and
ITEST is the pin's current as the memory holds it, including the memory's hold error. That current is
not IIN alone. The pin still moves when memory A's switch opens at the end of cycle 0, so memory A also
takes the current that the source's capacitance and shunt draw at that moment, 23 to 38 nA with the
2 pF, 100 Mohm photodiode of the testbenches (pin_settling_na of the testfreeze bench in the sign-off
run of the Performance table). In a later cycle
ITEST shows the residue held in that cycle.

A tester takes these steps:

1. It holds ITEST at 0.6 V and measures the current that it sources into the pin.
2. It applies IIN, runs CLK at 4 MHz and releases RST_N.
3. It sets TSTAGE and raises TEST.
4. It reads ITEST inside the read window after the freeze.
5. It lowers TEST.

The freeze starts on rising edge 11 + k to 18 + k of CLK, counting the first edge that samples TEST high
as edge 1, where k is the stage that TSTAGE selects. The edge depends on the cycle of the running
conversion in which TEST arrives. This follows from the controller's sequence, and only one arrival has been simulated (the
testmode bench, with the freeze at 5.10 us). For TSTAGE = 1 at 4 MHz the freeze therefore starts 2.75 to
4.75 us after TEST rises.

.. list-table::
   :header-rows: 1

   * - Read window
     - Value
   * - start, after the freeze
     - 0.5 us
   * - end, after the freeze
     - 100 us
   * - the same after TEST rises, TSTAGE = 1 at 4 MHz, wherever TEST arrives
     - 5.25 to 102.75 us

Inside the window ITEST follows the held current, and both move by the droop given under Performance.
The drift is not linear. During the first 10 us of the freeze the held stage current moves by up to
7 nA, at 1 and 7 uA against the direction of its later drift, and from 20 us on it changes at a nearly
steady rate (testmode runs under Performance). In the first microseconds VCP returns through its 1 Mohm
and 3 pF filter to its DC level from the load of the running conversion; VREF has no filter. The design
failure note "Test-mode droop taken from a 20 us record" describes the same drift on an earlier circuit. Before the freeze ITEST carries only leakage, which the testfreeze bench reads over
the two discarded conversions. After the freeze ends it has not been simulated.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
   * - si_memory
     - PMOS memory Mm (3/0.3 um) on the output VS of a flipped voltage follower (M3 the size of Mm, sink
       Io of 8 uA, both cascoded), bootstrapped sampling switch S1 and reference switch S2, 0.3 pF MIM
       capacitor on each gate, hold and join transmission gates. Two instances. Drawn with the kit's
       PCells by layout/si_memory.py (8463 um2); DRC clean and LVS matched in signoff run
       signoff/si_memory.toml.
   * - si_input
     - J sink of 4 uA for cycle 0 and make-before-break steering of IIN between memory A and a replica
       diode. The replica path is a static transmission gate, so it stays on through a test freeze and
       through reset.
   * - phases
     - non-overlapping and delayed switch drives from CLK and the controller's outputs, built from gates
       and rppd-MIM delays
   * - bias
     - mirrors IREF into every standing current, makes VREF from a copy of M3 at its own current, held by
       3 pF to VDDA, and VCP from a replica of Mm filtered by 1 Mohm and 3 pF. VREF has no filter
       resistor, so the charge that each closing of S2 draws from it does not hold it below its DC level
       in conversion (note "Hold error of the cancelled memory in conversion").
   * - doubler
     - degenerated NMOS mirror with a gain of 2.025 and regulated cascodes, the switched subtraction
       sources, the residue-node replica, the comparator copies and thresholds
   * - comparator
     - clamped inverter and regenerative latch with an SR latch on its output. Two instances, at x = 3 uA
       and x = 5 uA.
   * - testmirror
     - cascoded copy of the held current J + x + 2 uA less a return of J and the comparators' 2 uA
       shift, so that ITEST carries the held stage value x while test mode is frozen. The copy's drain
       is held at the doubler's drain level by a third copy of the doubler's amplifier, and the return's
       sink works near the input pin's level. Outside test mode the copy's cascodes are held off.

Controller
----------

The controller lansi_ctrl (rtl/lansi_ctrl.sv) is a synchronous SystemVerilog design clocked by CLK. RST_N
is synchronised to CLK and asserted asynchronously, and TEST passes a two-stage synchroniser. The
controller drives the phases cell, which derives every switch drive from CLK and the controller's
outputs, and it reads the comparators' digits, which settle about 10 ns after the clock fall.

It has been taken through the kit's stock OpenROAD flow by flow/run.sh, with the constraints below and
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell libraries. The figures come from the flow's own
reports of the run `signoff sim signoff/lansi.toml flow --corner tt` on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Constraint or figure
     - Value
   * - clock
     - 250 ns (4 MHz), uncertainty 0.5 ns for setup and 0.1 ns for hold
   * - derate
     - 5 % on every delay, early and late
   * - DIG_LO, DIG_HI
     - arrive 20 ns after the clock fall
   * - RST_N, TEST, TSTAGE
     - arrive 50 ns after the clock rise
   * - every output
     - settles within 5 ns of the clock edge that moves it, into 20 fF
   * - cells
     - 230, of which 39 flip-flops, 44 buffers added by timing repair and 10 clock buffers
   * - cell area, core area, die area
     - 3816 um2, 10680 um2, 19608 um2
   * - worst setup slack, slow and fast
     - 3.84 ns (slow), 4.52 ns (fast)
   * - worst hold slack, slow and fast
     - 0.369 ns (slow), 0.094 ns (fast)
   * - routing violations
     - 0
   * - power at 4 MHz, OpenSTA's default switching activity
     - 11.2 uW (slow), 16.9 uW (fast)

If TEST is still high when RST_N is released, a test run follows the first discarded conversion, and the
logic testbench checks this. A TEST pulse that ends before the freeze still freezes the selected cycle for
one clock period. That follows from the RTL and has not been simulated.

Model
-----

The real-number model (model/lansi_model.sv) describes the input path and the stage in the signal
current x, the memory current less the standing current J of the pin's sink, and runs with the unchanged
controller in Icarus. In cycle 0 memory A takes the pin current i, and in every later cycle the sampling
memory takes the residue r of the held current h:

.. code-block:: text

   x = input_c0 + input_c1 i + input_c2 i^2 + input_c3 i^3
   r = doubler_gain h + doubler_c2 h^2 + doubler_c3 h^3 + doubler_offset - sub(d)
       + residue_c2 r^2 + residue_c3 r^3,   sub(0) = 0, sub(1) = sub1, sub(2) = sub2
   d = [h > thr_lo] + [h > thr_hi]
   held = s + hold_m_c0 + hold_m_c1 s + hold_m_c2 s^2 + hold_m_c3 s^3 + N(0, noise)

where s is the current that memory m (A or B) sampled. The model bench fits these 23 parameters and J at
each corner and mismatch sample from ngspice runs of the input path and the stage (si_memory extracted,
the other blocks schematic): dc sweeps of the doubler with the digit forced to 0, 1 and 2, the
comparators' crossing points, one transient in which the memories alternate as in a conversion with
memory A taking five pin currents from 0.2 to 7.8 uA through si_input and the 2 pF, 100 Mohm photodiode,
and .noise of the sampling and the holding memory. The worst misfit of the stage fit is printed as
stage_misfit_lsb. The bench then sweeps a ramp for the code density, noise left out, from 4 LSB below the
sample's first code edge to 4 LSB above its last, both found by a coarse scan of the model, 32
conversions a code (4260 at tt without mismatch) and a full-scale sine of 4096 conversions with the fitted noise for the ENOB. The model's
own reference manual, "Real-number model", gives the fit in full.

ngspice has no periodic noise analysis and its devices are silent in transient, so the sampled noise is
an estimate from .noise at 8 uA, integrated from 100 kHz to 10 GHz: the noise that the sampling memory
stores on its gate, referred to its current, and the current noise of the holding memory as the doubler
passes it on, summed in rms. At tt without mismatch it is 48 nA rms (31 nA from the sampling memory and
37 nA from the holding one), with 49 nA at ss_cold and 47 nA at ff_hot, from the model bench runs of the
Performance table. That is more than twice the 20 nA that the design budgeted, so the ENOB estimate
stays near 5.3 bits.

Performance
-----------

Every figure in the table below comes from the sign-off run that .ci/run made in a clean clone of commit
343c8f2 on 2026-12-25 (signoff run signoff/lansi.toml, fixed seeds; the hold row of the drawn memory
from signoff run signoff/si_memory.toml in the same run). The exceptions are the residue settling
figures at tt and ss_cold, which come from signoff sim signoff/lansi.toml settle --corner CORNER
--samples 0 on commit 4e975f0 on 2026-12-25 (CI judges that row at ff_hot alone, and the circuit has not
changed since), and the power at ss_cold and ff_hot, which the adc16 runs of the same CI run print
without a row to judge them. The transistor benches simulate si_memory extracted from its layout and the
other blocks as schematics (marked extracted). The doubler bench contains si_memory, which takes the
residue, so it is marked extracted too, and only testpin contains no si_memory (schematic). The model rows
come from the model fitted to those transistor runs at the same corner and sample (model). The limits of
residue settling, the stage misfit and the test-copy regulator's phase margin are the project's own, and
test_pin_circuit and test_pin_input are two readings of the specification's test-pin row on the whole
circuit. A range is the least and the greatest of the eight fixed-seed mismatch samples. The other limits
are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 36 11 11 11 16 15

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - From
   * - worst code error against IIN / 62.5 nA, sixteen currents (LSB)
     - 1.41
     - 1.52
     - 0.95
     - 2 at tt, 4 at every corner
     - adc16, extracted
   * - best-fit INL, sixteen currents (LSB)
     - 0.75
     - 0.44
     - 0.57
     - 1.5
     - adc16, extracted
   * - code reversals among the sixteen currents
     - 0
     - 0
     - 0
     - 0
     - adc16, extracted
   * - power from VDDA and VDDD at 500 kS/s, controller logic excluded (uW)
     - 178
     - 160
     - 200
     - 250 at tt
     - adc16, extracted
   * - DNL, eight mismatch samples (LSB)
     - 0.25 to 0.59
     - 0.26 to 0.56
     - 0.15 to 0.85
     - 0.75, not met in sample 1 at ff_hot
     - model
   * - DNL without mismatch (LSB)
     - 0.36
     -
     -
     - 0.75 at tt, the project's own row
     - model
   * - missing codes, eight mismatch samples
     - 0
     - 0
     - 0
     - 0
     - model
   * - ENOB, full-scale sine with the noise estimate (stretch)
     - 5.26
     - 5.41
     - 5.34
     - at least 6.5, not met
     - model
   * - model stage residue against the transistor stage, from the pin at 0.2, 4.0 and 7.8 uA (LSB)
     - 0.08
     -
     -
     - 0.25 at tt
     - model and extracted
   * - worst misfit of the model's stage fit, memory range 2 to 14 uA, eight mismatch samples (LSB)
     - 0.005 to 0.021
     - 0.004 to 0.030
     - 0.030 to 0.057
     - 0.1, the project's own row
     - model
   * - hold error over 0 to 8 uA, offset removed (end of the hold phase) (nA)
     - 9.7
     - 21.3
     - 6.8
     - 30
     - hold, extracted
   * - hold error of memory A in conversion, the input sample held through cycle 1, 0 to 8 uA, offset removed, whole circuit (nA)
     - 14.1
     - 24.8
     - 10.6
     - 30
     - adc16, extracted
   * - feedthrough reduction at 4 uA (%)
     - 90.9
     - 91.0
     - 99.5
     - at least 80
     - cft, extracted
   * - feedthrough reduction at 4 uA, eight mismatch samples (%)
     - 80.9 to 98.9
     -
     -
     - at least 80 at tt
     - cft, extracted
   * - held residue moved by a 50 mV supply square wave (nA)
     - 6663
     - 7301
     - 6081
     - 31, not met
     - ripple, extracted
   * - the same at 100 mV (stretch, nA)
     - 8105
     - 8288
     - 7259
     - 31, not met
     - ripple, extracted
   * - residue sampled 115 ns after the join, stepped 14 to 2 uA and 2 to 14 uA of memory current,
       error against its settled value (nA)
     - 15.1
     - 10.6
     - 2.7
     - 6.25 at ff_hot, the project's own row
     - settle, extracted
   * - follower loop phase margin, worst of six cases (deg)
     - 69.2
     - 64.8
     - 80.1
     - at least 60
     - fvf, extracted
   * - doubler regulation loops, worst phase margin at 2, 8 and 14 uA (deg)
     - 67.6
     - 70.2
     - 67.6
     - at least 60
     - doubler, extracted
   * - test mirror's copy regulator in test mode, worst phase margin at 2, 8 and 14 uA (deg)
     - 69.7
     - 70.4
     - 68.5
     - at least 60, the project's own row
     - doubler, extracted
   * - test-pin current against the held current, x = 1, 4 and 7 uA, doubler and test mirror (%)
     - 0.53
     - 0.27
     - 1.06
     - 2
     - testpin, schematic
   * - the same, eight mismatch samples (%)
     - 1.28 to 18.6
     -
     -
     - 2 at tt, not met
     - testpin, schematic
   * - test-pin current in a freeze at stage 1 against memory A's held current less J of the pin's sink,
       IIN = 1, 4 and 7 uA, whole circuit (%)
     - 0.56
     - 0.77
     - 0.19
     - 2 (test_pin_circuit)
     - testfreeze, extracted
   * - the same against memory A's held current less its sampled current less IIN (%)
     - 4.19
     - 3.12
     - 4.00
     - 2 (test_pin_input), not met at 1 uA
     - testfreeze, extracted
   * - magnitude of ITEST outside test mode, over the two discarded conversions (nA)
     - 0.005
     - 0.001
     - 0.54
     -
     - testfreeze, extracted
   * - failures of the logic testbench
     - 0
     -
     -
     - 0
     - logic, model and RTL
   * - controller outputs unknown after reset
     - 0
     -
     -
     - 0
     - logic, RTL
   * - worst setup slack of the routed controller, slow and fast libraries (ns)
     - 3.84
     -
     -
     - at least 0
     - flow
   * - worst hold slack, slow and fast libraries (ns)
     - 0.094
     -
     -
     - at least 0
     - flow
   * - routing violations
     - 0
     -
     -
     - 0
     - flow

The rows of the controller do not depend on the analog corner and run once, and the model's agreement
with the transistors is judged at tt alone. si_memory itself is signed off on its own in
signoff run signoff/si_memory.toml: DRC clean, LVS matched, and the hold error on the extracted cell,
8463 um2.

The power row counts both supplies of the macro in the adc16 bench, where the controller runs in Icarus
and only its output cells draw from VDDD. The flow's report gives the controller 11.2 uW at the slow
library and 16.9 uW at the fast one at 4 MHz (OpenSTA's default switching activity), so the whole macro
draws at most about 195 uW at tt.

The code's gain follows IREF. A straight line fitted to the sixteen codes of adc16 has a gain 0.53 % high
with an offset of +0.53 LSB at tt, 1.21 % high and -0.08 LSB at ss_cold and 0.12 % high and +0.36 LSB at
ff_hot, all untrimmed. The model fitted at tt converts the
sixteen currents of adc16 to the transistors' code at eleven of them and one code below at the other
five, a worst difference of 1 code (make model on commit 343c8f2 on 2026-12-25, against the adc16 run at
tt that it started beside the model bench).

Not met
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Reason
   * - supply_ripple, supply_ripple_100mv (stretch)
     - In cycle 0 the photodiode's capacitance sits on memory A's terminal through the steering
       transmission gate, so a supply edge near A's opening changes the sampled current. In the later
       cycles the doubler's response to an edge and the follower's recovery move the residue that the
       sampling memory takes. The held currents move by several microamperes for 50 mV of ripple, so a
       quiet analog supply is needed. Scaled linearly from these figures, the 31 nA of the specification
       corresponds to well under 1 mV of fast steps. Three attempts and a common-gate pin path that was
       built and taken out again are recorded in the design-failure notes.
   * - test_pin_mismatch
     - ITEST is a full-scale copy of J + x less a separate PMOS return of J + 2 uA, and the mismatch of
       that return against the standing currents shows directly at x = 1 uA.
   * - dnl
     - Met at tt and ss_cold and in seven of the eight samples at ff_hot. In sample 1 at ff_hot the codes
       at the first stage's two decision points are 0.85 and 0.79 LSB wide: that sample's doubler
       curvature, its high comparator's threshold and memory B's hold slope each widen them (note "DNL of
       one mismatch sample at ff_hot").
   * - test_pin_input
     - ITEST is within 0.77 % of the held stage current (test_pin_circuit), but memory A's sample also
       holds the 23 to 38 nA that the photodiode's capacitance and shunt still draw when its switch opens,
       so against the held current less the sampled current less IIN the error at 1 uA is 3.1 to 4.2 %. Three attempts on the
       input are recorded in the notes "Test pin against IIN, first attempt" to "third attempt".
   * - enob (stretch)
     - The sampled-noise estimate of 48 nA rms is more than twice the 20 nA of the design's budget.

Curves
~~~~~~

.. figure:: img/model_transfer.png

   Transfer of the model fitted at tt without mismatch, from its code-density ramp of 4260 conversions
   (make model on 2026-12-25 on commit 343c8f2, lansi/model_report.py).

.. figure:: img/model_linearity.png

   DNL and INL of the same model run.

.. figure:: img/transfer.png

   Codes of the sixteen adc16 conversions and their error against IIN / LSB at the three corners (si_memory
   extracted, the other blocks schematic), from the adc16 runs of the sign-off run above, drawn by
   python3 -m lansi.plots.

.. figure:: img/hold_error.png

   Hold error of the cancelled memory with its mean removed (si_memory extracted), from the hold runs of
   the sign-off run above, drawn by python3 -m lansi.plots.

.. figure:: img/ripple.png

   Held current moved by the 50 mV square wave against the start of the square wave, for memory A taking
   the input and for a memory taking the residue, at two input currents (si_memory extracted), from the
   ripple runs of the sign-off run above, drawn by python3 -m lansi.plots. The square wave has an edge every 100 ns
   from its start, and memory A opens at 250 ns.

.. figure:: img/si_memory.png

   The drawn si_memory, 8463 um2, written by make core (layout/si_memory.py) with the kit's PCells.

Stability of the feedback loops is shown by loop-gain benches, and neither bench breaks its loop. fvf
drives the gate of the follower's M3 with a small-signal source on top of VREF, in both phases at 0, 8
and 15 uA. doubler drives the reference gate of one of the doubler's two cascode regulators through 1 ohm
while the other is held, at 2, 8 and 14 uA of held current, with the residue taken by the memory or by
the replica. Each takes the closed-loop response H from that gate to the node that the loop holds (VS, or
the cascode's source) and derives the loop gain as T = H / (1 - H), because the loop's error voltage is
exactly the input of its amplifier. The bias cell's reference diode takes its cascode gate from a mirror
of its own current. That loop reaches the reference node only through the cascode's source, so its gain
is far below one (a hand argument with no bench). No block is self-biased, because every standing current
is mirrored from IREF. The range crossings (ss at 1.26 V and -40 C, ff at 1.14 V and 85 C, tt with the
passives at wcs and at bcs) are in the document "Range crossings"; every case there that ran is inside
its limit, and the whole circuit at ss with 1.26 V and -40 C finds no operating point in the simulator
(note "Whole circuit without an operating point at ss_cold_hv, again"), so the conversion there is not
shown.

Test mode
~~~~~~~~~

The test-mode figures come from make testmode's command on 2026-12-25, on the circuit of commit 048b314
(the commits since change no circuit): signoff sim benches/make.toml testmode --corner tt,ss_cold,ff_hot
--at iin=1e-6,4e-6,7e-6, run in three parts of four, two and three runs at a time, then python -m
lansi.testmode, one run a corner and current. Each run has TSTAGE = 1 and starts with the bootstrap
capacitors of both memories discharged, the state after a long freeze or reset. si_memory is extracted
and the other blocks are schematic. ITEST and the held stage current (memory A's current less J, the
current of the pin's sink) are each read at eight times from 0.5 to 100 us after the freeze, averaged
over one clock period. The errors are the worst of the eight readings, and the droop is the change of
ITEST from the first reading to the last, scaled to 100 us.

.. list-table::
   :header-rows: 1

   * - IIN
     - Corner
     - ITEST against the held stage current (%)
     - ITEST against IIN (%)
     - ITEST droop (nA per 100 us)
   * - 1 uA
     - tt
     - 0.56
     - 6.97
     - +14.6
   * - 4 uA
     - tt
     - 0.02
     - 0.86
     - +1.9
   * - 7 uA
     - tt
     - 0.12
     - 0.31
     - -14.2
   * - 1 uA
     - ss_cold
     - 0.77
     - 4.85
     - +7.3
   * - 4 uA
     - ss_cold
     - 0.007
     - 0.43
     - +1.8
   * - 7 uA
     - ss_cold
     - 0.11
     - 0.41
     - -5.4
   * - 1 uA
     - ff_hot
     - 0.38
     - 8.35
     - +29.5
   * - 4 uA
     - ff_hot
     - 0.09
     - 0.77
     - +0.8
   * - 7 uA
     - ff_hot
     - 0.17
     - 0.71
     - -39.6

ITEST stays within 0.77 % of the held stage current at every corner, against the 2 % of the
specification's test-pin row. Against IIN the error is largest at 1 uA, because the held stage current
there sits 49 nA (tt), 33 nA (ss_cold) and 50 nA (ff_hot) above IIN at the first reading, most of it the
pin's settling current described under Test mode, and the droop adds to it, so ITEST is a copy of the
held stage current rather than of IIN. The discarded conversion recharges the bootstrap capacitors
before the test conversion samples. By then the capacitor of memory A's sampling switch holds 1.024 to
1.028 V at tt, 0.989 to 0.992 V at ss_cold and 1.051 to 1.055 V at ff_hot.

Verification
------------

The benches are plain ngspice decks in benches/, run by signoff at tt (1.2 V, 27 C), ss_cold (1.14 V,
-40 C, wcs passives) and ff_hot (1.26 V, 85 C, bcs passives). Each block bench loads its block with the
next stage, and the whole-circuit benches run the controller in Icarus through d_cosim, with a 2 pF and
100 Mohm photodiode and a reference source with its own output resistance and capacitance.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - hold
     - one memory with the bias cell, the doubler, both comparators and the idle test mirror as its load,
       the input stepped from 0 to 8 uA, held minus sampled current with its mean removed, the held
       current read at the end of the hold phase, where the next memory takes the held current
   * - cft
     - the same memory at 4 uA, once as designed and once with the follower gate tied to VREF
   * - ripple
     - a stage with both memories and the input path, a 5 MHz square wave of 50 mV (and 100 mV) with
       1 ns edges on VDDA against none, at inputs of -1 and 9 uA (3 and 13 uA held in memory A, 2 and
       14 uA sampled by memory B), with eight start times of the square wave that put its last edge 0 to
       80 ns before each memory's opening with either sign
   * - fvf
     - loop gain of the follower in both phases at 0, 8 and 15 uA, from its closed loop
   * - doubler
     - loop gain of each of the doubler's two regulators at 2, 8 and 14 uA of held current, with the
       residue taken by a memory or by the replica, and of the test mirror's copy regulator in test mode
       with the residue on the replica, each from its closed loop
   * - settle
     - a stage with both memories and the input path, the residue of memory B stepped from 14 to 2 uA
       and from 2 to 14 uA of memory current and read 115 ns after the join, against its settled value
       from the same sample run on with the clock stopped. VREF starts at the level that the memories'
       sampling draws it to.
   * - testpin
     - the doubler and test mirror fed by a held-current source of kit devices at x = 1, 4 and 7 uA,
       with 4 uA sources in place of the bias cell's outputs, ITEST into a pin held at 0.6 V
   * - testfreeze
     - the whole circuit with TEST high when RST_N is released and TSTAGE = 1, IIN of 1, 4 and 7 uA, ITEST
       into a pin held at 0.6 V and memory A's held current averaged from 0.5 to 0.75 us after the freeze,
       against memory A's held current less J of the pin's sink (test_pin_circuit) and less its sampled
       current (the last 5.5 ns before its switch opens) less IIN (test_pin_input); ITEST outside test mode
       over the two discarded conversions
   * - adc16
     - the whole circuit converting 16 currents from 0.2 to 7.8 uA at 500 kS/s and then 0 and 8 uA,
       with memory A's current in each of the 18 conversions read over the last 5.5 ns before its
       sampling switch opens and over the last 5.5 ns of cycle 1, where the other memory takes the
       residue (held minus sampled, mean removed: hold_error_conversion)
   * - convert
     - the whole circuit converting one current, used by make typ
   * - testmode (make testmode)
     - the whole circuit in test mode with TSTAGE = 1, starting with the bootstrap capacitors
       discharged, ITEST read at eight times from 0.5 to 100 us after the freeze, against memory A's held
       current less J of the pin's sink and against IIN
   * - model
     - block simulations of the stage at the corner and mismatch sample, the fit of the model's
       parameters, and the model with the controller in Icarus (see Model)
   * - logic
     - the self-checking testbench around the model with ideal parameters and the controller, and the
       reset test, both in Icarus
   * - flow
     - the OpenROAD flow of the controller, reporting the worst slack of the slow and fast corners and
       the routing violations

In the sign-off run of the Performance table each run was one ngspice thread. adc16 took 795 s at tt,
802 s at ss_cold and 1254 s at ff_hot, where it keeps ngspice's trtol of 1 (note "Convergence and run
time of the adc16 bench"), testfreeze 87 to 117 s a run, and the settle bench 78 s at ff_hot, the one
corner at which CI runs it.

CI time
~~~~~~~

The last run of .ci/run, on commit d368531 in a clean clone with an empty HOME on this project's 8-core
build machine, took 1745 s of wall time and 160.3 CPU-minutes, over the budget of 150 CPU-minutes, and
printed the figures of the Performance table (document "CI time", note "CI above its CPU budget").
