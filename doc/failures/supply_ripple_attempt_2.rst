Supply ripple, second attempt: memory side referred to VDDA
===========================================================

The memory side now follows VDDA at a supply edge. Both gate capacitors, the outer capacitor of S2,
the Vref and cascode-gate filter capacitors in the bias cell and a new 0.1 pF capacitor from VS
return to VDDA. Memory A reaches the pin through an NMOS common-gate device (4 um by 0.5 um) whose
gate bias is filtered to VSS, and the replica path has the same device, so the photodiode's 2 pF no
longer sits on A's gate in cycle 0. With the device in the path the steering switches sit at the
pin, about 0.22 V at typical, where an NMOS alone conducts, so their PMOS halves were removed.

The ripple testbench was rebuilt for this attempt. Memory A samples the pin through si_input with
the 2 pF, 100 Mohm photodiode, holds, and drives the stage while memory B samples the residue. Two
input currents put A at 3 uA and B at 2 uA, and A at 13 uA and B at 14 uA. Eight supply phases per
current place the last edge 0 to 80 ns before each opening with both signs, including one edge on
each opening. Both held currents are compared with a run without ripple. The stage (doubler,
comparators, test mirror) is as in commit 08505eb.

All figures below are from the ripple testbench at tt with 50 mV of ripple, on the schematic. The
shares come from copies of the same deck in which one group of blocks was given a second, quiet
supply of the same voltage. The memory group is the bias cell, the phases cell, both memories and
si_input, and the stage group is the doubler, both comparators and the test mirror.

.. list-table::
   :header-rows: 1

   * - Case
     - Worst shift, A (input)
     - Worst shift, B (residue)
   * - whole circuit on the square wave
     - 389 nA
     - 940 nA
   * - memories on the square wave, stage quiet
     - 395 nA
     - 669 nA
   * - stage on the square wave, memories quiet
     - 24 nA
     - 408 nA
   * - as the first line, with S2's outer node given 24 fF to VSS, 6 fF to VDDA and 20 kohm to Vref
     - 379 nA
     - 908 nA

Before this attempt the shift was 1069 nA at tt on the earlier testbench, which had no pin path.

The shift of A comes from the common-gate device. While A samples, its terminal follows VDDA, and
the device's output conductance (about 15 uS at 13 uA for a 0.5 um channel) turns each 50 mV step
into a current drawn from the pin capacitance. That current decays with the pin's time constant of
about 20 ns, so an edge 10 ns before the opening leaves about 0.39 uA in the sample. The worst
shift of B at 14 uA (edge 10 ns before B's opening) contains twice A's error whenever A's opening
also fell close to an edge, and otherwise comes from the residue node. At that edge the current
that the residue node asks of B moved by about 0.8 uA. Of this, about 0.2 uA is twice a 0.1 uA
transient in A's held current, whose follower output overshoots VDDA by about 1 mV while the
follower's gate node Y recovers, and the rest is the doubler's own response to the edge.

The memory side still carried most of the error, and most of that came from the pin path, so the
next attempt cascodes the common-gate device. The row stays missed by a factor of about 30.
