Feedthrough cancellation lost on the drawn memory
=================================================

With the layout key of si_memory in a copy of signoff/lansi.toml, the cft testbench at tt gave a
reduction of 56.3 % on the extracted cell (35.3 nA cancelled against 80.9 nA with the reference
switch held off), where the schematic without wire loads gives 81.8 % (20.8 nA against 114.3 nA).
The specification asks for at least 80 %.
Both runs are ``signoff sim ... cft --corner tt``, the first extracted and the second schematic.
Like the hold testbench, cft starts with the Vref and VCP filters unsettled.
In hand-run copies with both filters started at their settled values the figures were 56.4 %
extracted and 84.1 % schematic.

Hand-run copies that mix extracted and schematic parts found no single cause:

.. list-table::
   :header-rows: 1

   * - Netlist of si_memory
     - Reduction
   * - schematic
     - 84.1 %
   * - extracted
     - 56.4 %
   * - extracted devices, no wiring capacitance
     - 67.3 %
   * - extracted, with the schematic's switch cells and routing gates
     - 64.4 %
   * - extracted, with 20 fF more from D to VSS
     - 73.1 %

The drawn cell changes how the channel charge of s1 divides between G and D.
The diffusion that s1 shares with a3 and the one that the routing gates share are smaller than
the schematic's, and D, G and the bootstrap gates carry wiring.
The outer node of s2, the filter resistor and cv, was sized against the schematic's D node, so
s2 no longer injects the same charge into GR.
No fix is made in the layout.
The outer node of s2 must be sized again against the extracted D node.
The final layout of this revision gives 58.4 % at tt in the same run (32.6 nA against 78.4 nA).

Fix
---

On the redrawn cell (memory side referred to VDDA, schematic cv of 31 fF) the cft testbench gave
68.2 % at tt on the extracted cell. The extraction puts about 7 fF of wiring from VR to VSS and
0.8 fF to VDDA beside cv, so the outer node of s2 held more charge than D and s2 injected too little
into GR. In hand-run copies of that extracted run, cv of 3.2, 3.6 and 4.0 um left 5.7, 13.0 and
20.2 nA of cancelled error against about 90 nA. cv is now 3.4 um on a side (about 17 fF) in both the
schematic and the layout, chosen between tt, where a smaller cv is better, and ff_hot, where 3.0 um
over-compensated (80.0 %). The extracted cell then gave 89.3 % at tt, 86.4 % at ss_cold and 90.4 % at
ff_hot (signoff sim of cft at each corner, extracted).
