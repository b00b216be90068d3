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
     - copy of the held stage current, sunk from a pin held at 0.6 V while test mode is frozen; zero
       otherwise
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
     - the cycle whose held current ITEST shows, latched at TEST's rising edge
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
of CLK after the release. A result appears on CODE with VALID during cycle 0 of the following conversion,
once every 2 us, and CODE holds until the next VALID.

Test mode
---------

In test mode the conversion stops in one cycle with that cycle's memory holding, and the test mirror
copies the held stage current into ITEST, so that a tester can read a stage current as a DC current.

A rising edge of TEST latches TSTAGE. The running conversion finishes, one discarded conversion runs, and
the next conversion stops in cycle TSTAGE (1 for TSTAGE = 0) with that cycle's memory holding and the test
mirror on. The freeze starts at the rising edge of CLK that begins that cycle and lasts while TEST stays
high. CLK keeps running during the freeze. When TEST falls one discarded conversion runs and normal
conversion resumes, and a new rising edge of TEST repeats the sequence.

In cycle 1 memory A holds the input sample, so with TSTAGE = 1 ITEST is IIN as the memory holds it,
including the memory's hold error and the error of the standing currents. In a later cycle ITEST shows the
residue held in that cycle.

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
The drift is not linear. During the first 10 to 20 us of the freeze the held current settles by up to
12 nA, and after that it changes at a steady rate. In the same time VREF and VCP return to their DC levels
from the load of the running conversion, as the design failure note "Test-mode droop taken from a 20 us
record" describes. ITEST outside the window has not been simulated.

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
     - mirrors IREF into every standing current, makes VREF from a replica of M3 and VCP from a replica of
       Mm, each filtered by 1 Mohm and 3 pF
   * - doubler
     - degenerated NMOS mirror of gain 2 with regulated cascodes, the switched subtraction sources, the
       residue-node replica, the comparator copies and thresholds
   * - comparator
     - clamped inverter and regenerative latch with an SR latch on its output. Two instances, at x = 3 uA
       and x = 5 uA.
   * - testmirror
     - cascoded copy of the held stage current into ITEST while test mode is frozen

Performance
-----------

The figures below come from signoff sim runs of the committed benches on 2026-12-23 (hold and cft at
the three corners, ripple, fvf with doubler and testpin, adc16 at the three corners), which the sign-off
run of make check repeats with the same seeds. Benches that contain si_memory simulate its extracted
netlist; doubler and testpin are schematic. The limits are the specification's.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - worst code error against IIN / 62.5 nA, sixteen currents (LSB)
     - 1.8
     - 1.8
     - 1.8
     - 2 at tt, 4 at every corner
   * - best-fit INL, sixteen currents (LSB)
     - 0.88
     - 0.74
     - 1.01
     - 1.5
   * - code reversals
     - 0
     - 0
     - 0
     - 0
   * - power from VDDA and VDDD at 500 kS/s (uW)
     - 169
     - 151
     - 189
     - 250 at tt
   * - hold error over 0 to 8 uA, offset removed (nA)
     - 16.8
     - 28.5
     - 16.1
     - 30
   * - feedthrough reduction at 4 uA (%)
     - 89.3
     - 86.4
     - 90.4
     - at least 80
   * - feedthrough reduction at 4 uA, 8 fixed-seed mismatch samples (%)
     - 43.9 to 92.7
     -
     -
     - at least 80 at tt, not met
   * - follower phase margin, worst of six cases (deg)
     - 71.7
     - 66.4
     - 83.3
     - at least 60
   * - doubler regulation loops, worst phase margin at 2, 8 and 14 uA (deg)
     - 67.3
     - 72.0
     - 67.0
     - at least 60
   * - held residue moved by 50 mV supply square wave (nA)
     - 6577
     - 7161
     - 5979
     - 31, not met
   * - test-pin error against the held current, x = 1, 4, 7 uA (%)
     - 0.47
     - 0.18
     - 1.40
     - 2
   * - the same, 8 fixed-seed mismatch samples (%)
     - 0.39 to 20.9
     -
     -
     - 2 at tt, not met

.. figure:: img/transfer.png

   Codes of the sixteen adc16 conversions and their error against IIN / LSB at the three corners, from the
   adc16 run above (si_memory extracted, the other blocks schematic). The figure is generated by
   python3 -m lansi.plots from that run's folder.

.. figure:: img/hold_error.png

   Hold error of the cancelled memory with its mean removed, from the hold run above (si_memory
   extracted), generated by python3 -m lansi.plots.

.. figure:: img/si_memory.png

   The drawn si_memory, 8463 um2, written by make core (layout/si_memory.py) with the kit's PCells.

The code's gain follows IREF. A straight line fitted to the sixteen codes of the adc16 run above has
a gain 1.3 % low and an offset of +0.7 LSB at typical, 0.9 % low and -0.2 LSB at ss_cold, and 1.8 % low and +0.9 LSB at ff_hot, all untrimmed.

The supply rejection row is not met. In cycle 0 the photodiode's capacitance sits on memory A's
terminal through the steering transmission gate, so a supply edge near A's opening changes the sampled
current, and in the later cycles the doubler's response to an edge and the follower's recovery move the
residue that the sampling memory takes. The held currents then move by several microamperes for 50 mV of
ripple (table above), so a quiet analog supply is needed: scaled linearly from these figures, the 31 nA of
the specification corresponds to well under 1 mV of fast steps. The three attempts at this row and a
common-gate pin path that was built and taken out again are recorded in doc/failures.

Stability of the feedback loops is shown by loop-gain benches: fvf breaks the memory's follower loop in
both phases at 0, 8 and 15 uA, and doubler breaks each of the doubler's two cascode regulation loops at 2,
8 and 14 uA (table above). The bias cell's reference diode takes its cascode gate from a mirror of its own
current; that loop reaches the reference node only through the cascode's source, so its gain is far below
one (a hand argument; no bench). No block is self-biased: every standing current is mirrored from IREF.
The range crossings (ss at 1.26 V and -40 C, ff at 1.14 V and 85 C, tt with the passives at wcs and at bcs)
are in doc/crossings.rst.

The test-mode figures come from make testmode on 2026-12-24, which ran signoff sim benches/make.toml
testmode -j 3 --corner tt,ss_cold,ff_hot --at iin=1e-6,4e-6,7e-6, one run a corner and current. Each run has
TSTAGE = 1 and starts with the bootstrap capacitors of both memories discharged, the state after a long
freeze or reset. si_memory is extracted and the other blocks are schematic. ITEST and the held current are
each read at eight times from 0.5 to 100 us after the freeze, averaged over one clock period. The errors
are the worst of the eight readings, and the droop is the change of ITEST from the first reading to the
last, scaled to 100 us.

.. list-table::
   :header-rows: 1

   * - IIN
     - Corner
     - ITEST against the held current (%)
     - ITEST against IIN (%)
     - ITEST droop (nA per 100 us)
   * - 1 uA
     - tt
     - 1.51
     - 6.36
     - +16.1
   * - 4 uA
     - tt
     - 0.45
     - 0.71
     - +2.0
   * - 7 uA
     - tt
     - 0.32
     - 0.53
     - -10.3
   * - 1 uA
     - ss_cold
     - 0.02
     - 2.76
     - +9.1
   * - 4 uA
     - ss_cold
     - 0.10
     - 0.35
     - +2.6
   * - 7 uA
     - ss_cold
     - 0.14
     - 1.05
     - -6.5
   * - 1 uA
     - ff_hot
     - 1.76
     - 10.6
     - +31.9
   * - 4 uA
     - ff_hot
     - 0.04
     - 2.05
     - +2.3
   * - 7 uA
     - ff_hot
     - 0.004
     - 0.50
     - -31.8

ITEST stays within 1.76 % of the held current at every corner, against the 2 % of the specification's
test-pin row. Against IIN the error is largest at 1 uA, because the held current there sits 64 nA (tt),
19 nA (ss_cold) and 93 nA (ff_hot) above IIN at the first reading and the droop adds to it, so ITEST is a
copy of the held stage current rather than of IIN. The discarded conversion recharges the bootstrap
capacitors before the test conversion samples. By then the capacitor of memory A's sampling switch holds
1.026 to 1.030 V at tt, 0.990 to 0.993 V at ss_cold and 1.053 to 1.059 V at ff_hot.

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
       the input stepped from 0 to 8 uA, held minus sampled current with its mean removed
   * - cft
     - the same memory at 4 uA, once as designed and once with the follower gate tied to VREF
   * - ripple
     - a stage with a 5 MHz square wave of 50 mV (and 100 mV) with 1 ns edges on VDDA against none, twelve
       edge offsets over one period
   * - fvf
     - loop gain of the follower in both phases at 0, 8 and 15 uA
   * - testpin
     - the doubler and test mirror fed by a held-current source of kit devices at x = 1, 4 and 7 uA, ITEST
       into a pin held at 0.6 V
   * - adc16
     - the whole circuit converting 16 currents from 0.2 to 7.8 uA at 500 kS/s
   * - convert
     - the whole circuit converting one current, used by make typ
   * - testmode (make testmode)
     - the whole circuit in test mode with TSTAGE = 1, starting with the bootstrap capacitors
       discharged, ITEST read at seven times over 20 us after the freeze

The first working adc16 runs took 18 to 21 minutes a corner, one ngspice thread each, on this project's
8-core build machine (signoff sim of adc16, schematic: 18 min 22 s for tt and ff_hot together, 19 min 44 s
for ss_cold, and 21 min 16 s for the three corners together in the last run before sign-off).

The whole of CI (.ci/run in a clean clone with an empty HOME, on this project's 8-core build machine,
2026-12-24, commit "Return the pin to static steering for conversion accuracy, ...") took 1774 s of wall
time as it printed itself, and 124 min 48 s of user and 37 s of system CPU time as the shell's time
reported for it. It ended SIGNOFF OPEN for lansi, with every failing row on signoff/pending, and SIGNOFF
PASS for si_memory.

Noise is not yet estimated. ngspice has no periodic noise analysis and its devices are silent in transient,
so the sampled noise will be an estimate from .noise once the model exists.
