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
