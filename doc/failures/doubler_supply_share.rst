Doubler share of the supply ripple
==================================

The ripple testbench was split so that the doubler, both comparators and the test mirror sit on the
50 mV square wave while the memories, the input steering, the phase drivers and the bias run from a
second, quiet supply of the same voltage. Each figure below is the worst held-residue shift of that
split over the testbench's edge positions, schematic, at tt unless named otherwise.

.. list-table::
   :header-rows: 1

   * - Doubler
     - Worst shift
     - Kept
   * - as it stood, regulator pairs with their wells on VDDA
     - 245 nA
     - no
   * - pair wells tied to their tails
     - 20 nA
     - no
   * - as before, with 1 pF from the regulators' reference to VSS
     - 34 nA
     - no
   * - wells on VDDA, 1 pF from the reference to VSS
     - 134 nA
     - no
   * - pair wells on VDDA through a 1 Mohm, 0.5 pF filter
     - 26 nA (40 nA at ff_hot)
     - yes

With the pair wells on VDDA, an edge reached the amplifier tails through the source junctions and the
body effect. The tails jumped by 18 mV and pulled the shared reference (150 kohm) by 24 mV through the
gate capacitance of the input pairs. That reference recovers in about 20 ns, both regulators followed
it, and the cascode lines were still 10 to 15 mV off when the sampling memory opened 9 ns after the
edge.

Wells tied to the tails remove the coupling but also the body effect, which lowers the tails by 70 mV.
At ss_cold and 14 uA the output pair then had 70 mV across it, the output drains sat 12 mV below the
input drains (3 mV before), and the operating point of the split testbench failed at ss_cold. The
filtered well keeps the body effect at DC and still holds the wells still during an edge.

What remains comes from the PMOS gate line IBP, which lags an edge by 0.5 mV and recovers in about
25 ns, so the standing and digit sources deliver about 30 nA too much for tens of nanoseconds, and from
the charge that the shift source of the comparator copies puts on HIN.
