Supply ripple, third attempt: cascoded pin path
===============================================

The second attempt left most of the input memory's error in the output conductance of the
common-gate device between the pin and memory A. That device is now a cascoded pair, each 4 um by
1 um, with both gates filtered to VSS. The lower gate comes from a copy of the path device over a
60 kohm resistor, which puts the pin near 0.25 V at 3 uA, and the upper gate sits 0.12 V higher
across a 30 kohm resistor, which keeps the lower device saturated over 2 to 14 uA. The replica path
has the same pair. Everything else is as in the second attempt, including the outer node of S2
with 24 fF to VSS, 6 fF to VDDA and 20 kohm to Vref. The stage is as in commit 08505eb.

The figures come from the ripple testbench at tt with 50 mV of ripple, on the schematic, in the
same form as the second attempt.

.. list-table::
   :header-rows: 1

   * - Case
     - Worst shift, A (input)
     - Worst shift, B (residue)
   * - whole circuit on the square wave
     - 106 nA
     - 881 nA
   * - memories on the square wave, stage quiet
     - 83 nA
     - 510 nA
   * - stage on the square wave, memories quiet
     - 31 nA
     - 376 nA

The same testbench at ss_cold gives 163 nA for A and 766 nA for B.

The pin path now contributes little. At ss_cold and 13 uA the pin sits at 0.17 V, the lower device
keeps 0.12 V and the upper one 0.14 V, and the standing-current sink's cascode leaves saturation
while its lower device stays saturated.

What remains is set by the residue. The worst case is still B at 14 uA with a falling or rising
edge 10 ns before B's opening. In that case the current that the residue node asks of B has moved
by about 0.8 uA when B opens, and B samples that current correctly. Two parts are known. A's held
current moves by about 0.1 uA for 10 to 20 ns after each edge, because the follower output VS
overshoots the edge by about 1 mV while the follower's gate node Y (0.1 pF to VDDA) recovers, and
the doubler doubles it. The rest is the doubler's own response, which the split with the memories
quiet shows at 376 nA. Note that the split with the stage quiet overstates the memory side, since
the stage's PMOS sources then see the residue node move by the full step.

The row is missed by a factor of about 28. The budget in the section "Supply rejection" of the lansi
architecture allows about 3 fF of cross-rail capacitance on each of D and HIN for the whole 31 nA.
These runs show that the doubler's response to an edge and the follower's recovery each take many
times that figure by themselves, so a single-ended stage of this form is not expected to meet the
row.

After the third attempt
-----------------------

With si_memory drawn and extracted, the circuit of this attempt gave 396 nA at tt, 2205 nA at ss_cold and 439 nA at ff_hot with 50 mV,
and 804, 4394 and 884 nA with 100 mV (signoff sim of ripple at each corner, extracted si_memory, the
cascoded common-gate pin path in place). The worst case was the residue at every corner; the input's
own worst shift was 158, 1286 and 154 nA.

The common-gate pin path was then taken out, because at the pin level that it leaves the
standing-current sink loses accuracy and the conversion rows were missed (note "Common-gate pin path
and the standing current"). With the static transmission gate back at the pin the same testbench
gives 6577 nA at tt, 7161 nA at ss_cold and 5979 nA at ff_hot with 50 mV (8260, 8412 and
7428 nA with 100 mV). The input sample alone now moves by 3.2 to 4.0 uA with 50 mV
(3629, 4011 and 3212 nA), as the review's RV-1 predicted for the photodiode's capacitance on A's
terminal, and the residue carries it on. The row stays
on the pending list with these figures.
