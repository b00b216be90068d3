Common-gate pin path and the standing current
=============================================

With the cascoded common-gate pin path of the third supply-ripple attempt, and si_memory extracted,
the adc16 testbench gave a worst code error of 2.8 LSB at tt (the specification allows 2) and 4.8 LSB
at ff_hot (4 allowed), against 0.8, 1.8 and 0.8 LSB before the supply-ripple work. The codes were
about one code low over the whole range and up to 2.8 codes low at the top.

The cause was found with adc16 at tt (signoff sim, one corner) on copies of the project in which
blocks were returned to their revision before the supply-ripple work:

.. list-table::
   :header-rows: 1

   * - Blocks at the earlier revision
     - Worst code error at tt (LSB)
   * - none
     - 2.8
   * - doubler, bias or si_memory's schematic, one at a time
     - 2.8 each
   * - si_input (with lansi, which fed it IBN2)
     - 1.8
   * - si_input and the doubler
     - 0.8
   * - si_input, the doubler and the bias cell
     - 0.8
   * - none, with the standing-current sink at the pin replaced by an ideal 4.0174 uA source
     - 1.8

In a hand-run dc sweep of si_input with the bias cell and the memory terminal held at 0.55 V, the pin
sits at 0.37 V at zero input and 0.30 V at 8 uA at tt, and at 0.35 to 0.26 V at ff_hot. There the
cascode of the standing-current sink J is at the edge of saturation, and J falls from 3.986 to
3.954 uA over the input range at tt and from 3.977 to 3.822 uA at ff_hot. The transmission-gate
path leaves the pin near 0.54 V, where J is 4.017 to 4.015 uA. A J that falls with the input reads
as a gain error of about 0.5 LSB at full scale at tt and 2.5 LSB at ff_hot, on top of an offset of
about -0.5 LSB.

Tried: path devices 16 um wide in two fingers with the pin's bias resistor raised to 115 kohm,
which in the dc sweep cut J's change to 10 nA at tt and 25 nA at ff_hot; adc16 then gave 2.8 LSB at
tt, 1.8 at ss_cold and 2.8 at ff_hot. Sizing the sink's cascode differently moved J itself by 70 to
150 nA between corners, so it was not pursued.

Fix: si_input is back to the static steering of the earlier revision, transmission gates from the
pin to memory A and to the replica. adc16 then gives 1.8 LSB at tt, ss_cold and ff_hot (signoff sim of
adc16 at each corner, si_memory extracted). The common-gate path would need a standing-current sink
that stays accurate at 0.3 V, or about 0.2 V more room under the memory terminal; neither is built,
so the common-gate device at the pin of the supply-rejection plan is not in the circuit.

What remains against the earlier 0.8 LSB is the top code, which the doubler of the supply-ripple
work costs: with the earlier doubler the same testbench gives 0.8 LSB at tt. That doubler's loops
have 59.1 degrees of phase margin at tt against the specification's 60, so it is not taken back, and
the doubler's change has not been separated further.
