Test pin on the whole circuit
=============================

The testpin testbench feeds the test mirror from ideal 4 uA sources and a held-current source of exactly
J + x, and subtracts a nominal 4 uA, so it could not see the standing currents that the real input path
and bias cell make. The testfreeze testbench was written to read the test pin as a tester does: the whole
circuit (si_memory extracted, the other blocks schematic, the controller in Icarus) with TEST high when
RST_N is released and TSTAGE = 1, IIN of 1, 4 and 7 uA from the 2 pF, 100 Mohm photodiode, and ITEST held
at 0.6 V and averaged from 0.5 us after the freeze. Memory A's sampled current is averaged over the last
5.5 ns before its switch opens and its held current over the read window.

On the circuit as it stood (test mirror with its copy cascodes on the doubler's gate line and its return
fed straight from the bias cell), ITEST at 1 uA was off by the amounts below, in nA, from runs at each
corner with the probes of the table (trtol 1, read from 0.5 to 1 us after the freeze).

.. list-table::
   :header-rows: 1

   * - Part of the error at 1 uA
     - tt
     - ss_cold
     - ff_hot
   * - copy of the doubler's input, against the input units
     - +11.8
     - +5.8
     - +26
   * - return sink (bias cell) against the pin's J sink
     - -13.4
     - -24.4
     - -8.0
   * - ITEST against the held current less J of the pin's sink
     - -1.8 (-0.17 %)
     - -17.2 (-1.66 %)
     - +15.1 (+1.43 %)

The copy's cascodes took their gate from the doubler's input regulator, so the copy's drain followed the
input units only while the pin sat at HIN's level. The pin is held at 0.6 V, 0.09 to 0.2 V above HIN,
and the cascode's drain-induced shift lifted the copy 0.08 to 0.37 % above the 7 uA that it copies. The
return's sink works into the test mirror's PMOS diode, 0.06 to 0.13 V above the input pin at which the
pin's own J sink works, and both sinks change by 0.1 to 0.2 uA per volt of their drains.

Fix. The copy's cascodes have a regulator of their own, a third copy of the doubler's amplifier that
holds the copy's drain at the doubler's drain level. The return's sink now reaches the PMOS diode through
24 kohm, which puts it about 0.1 V lower, near the input pin's level. Outside test mode the copy's
cascodes are turned off with their gates at VSS and the copy's drain at VDDA, because the long copy units
still conducted about 9 nA each with their gates at VSS and ITEST carried 14.4 nA at ff_hot. After the
fix the copy is within 2.2 nA of the input units, the return within 6.2 nA of the pin's sink, ITEST is
within 0.38 % of the held current less J at every corner and current, and ITEST outside the freeze is
0.54 nA at ff_hot.

The failing case that started this work read J as memory A's sampled current less IIN. That reading
gave 2.96 % at tt and 5.67 % at ff_hot at 1 uA on the old circuit, and gives 3.29 % and 3.90 % after the
fix. The sampled current less IIN less J of the pin's sink is 22 to 50 nA (the table of the
testfreeze figures, pin_settling_na): the photodiode's shunt takes 5 to 8 nA at the pin's level, and the
rest is the current that the pin's 2 pF still draws because the pin is still moving when memory A's
switch opens. The held current carries that current and ITEST copies it, so against the sampled current
less IIN the test pin shows the input's settling. That reading is kept as its own row and stays open
(notes "Test pin against IIN, first attempt" to "third attempt").

With VREF later moved onto the reference replica's own node (note "Hold error of the cancelled memory in
conversion"), ITEST is within 0.77 % of the held current less J, and the reading against the sampled
current less IIN is 4.19 % at tt, 3.12 % at ss_cold and 4.00 % at ff_hot at 1 uA, with 23 to 38 nA of
the pin's settling current (CI run on commit 343c8f2).
