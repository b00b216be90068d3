Drawn memory held a current that followed the input
===================================================

The first layout of si_memory, extracted by Magic with capacitance only, gave a signal-dependent
hold error of 19.6 nA at tt, 44.3 nA at ss_cold and 21.7 nA at ff_hot in the hold testbench
(``signoff run signoff/si_memory.toml``, extracted).
The schematic without wire loads gave 7.8 nA at tt and 26.8 nA at ss_cold
(``signoff sim signoff/lansi.toml hold``, schematic).
The error fell with the memory current, a gain error rather than a bow.

Copies of the extracted netlist with chosen coupling capacitors taken out were run by hand in
ngspice on the same deck.
They traced the excess to wiring that couples the held gate G to nodes whose swing follows the
input, since S2 sees the fixed VR in their place and cannot cancel it:

- the plate capacitor of the s1 bootstrap (0.23 fF from TA and 0.21 fF from BA), which sat beside
  the gate capacitor with its links running beside the Metal3 of G,
- the drain D of s1 (0.15 fF), because G left the drain strip downwards alongside the D strip.

With the other changes below already made, taking out only the 0.15 fF between D and G lowered the
hand-run figure at ss_cold from 33.2 nA to 26.3 nA.

The plate capacitor now sits at the outer end of the switch cell.
G leaves the drain of s1 on Metal1 away from D and rises beside the chain, which leaves 0.048 fF
between them, most of it between the two diffusion strips of s1 itself.
The switch cells were moved 4 um further from the axis, so that the gate lines of the follower
sink no longer pass within 2 um of s2, and the wires from the follower to its capacitors and from
s2 to the reference filter run under the supply rails instead of across s2, with a VSS lane
between the VR and Y wires.
The extracted cell now gives 10.4 nA at tt and 4.8 nA at ff_hot against the specification's 30 nA
(``signoff run signoff/si_memory.toml``, extracted).
At ss_cold the figure depends on the start of the bias filters, and in the current netlist the
operating point fails altogether (see the note on that start).
With Vref and VCP started at their settled values in a hand-run copy of the deck, the extracted
cell gives 32.3 nA at ss_cold and the schematic without wire loads 28.3 nA, so the row is missed
there by 2.3 nA.
What remains above the schematic comes from the 0.048 fF between D and G, worth about 2 nA at
ss_cold in a hand-run copy, and from the capacitance of D itself (6.3 fF extracted, no part larger
than the 1.75 fF to the cascode source X), worth about 3 nA.
Any drawn s1 couples its two diffusion strips, so the memory needs more margin at ss_cold than the
schematic leaves.
