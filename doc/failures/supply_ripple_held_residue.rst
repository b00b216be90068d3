Held residue moved by supply edges
==================================

The ripple testbench, one stage with a 50 mV square wave on VDDA, first moved the held residue by up
to 238 nA at typical, 336 nA at ss_cold and 571 nA at ff_hot against the specification's 31 nA,
with a single cascoded NMOS diode in place of the doubler.
The residue moves most when a supply edge falls within about 50 ns before the opening of the
sampling memory or before the end of the hold.
Each 1 ns edge passes through M4 to the follower output VS, which jumps by about 28 mV of the
50 mV step before the loop pulls it back in a few nanoseconds.
M4 runs with only 0.1 V across it, close to its linear region, so it ties VS to VDDA for the
duration of an edge.

With the doubler, both comparators and the test mirror as the load, the shift at typical was
1151 nA at 50 mV and 4209 nA at 100 mV, and it is 1069 nA and 5766 nA since VS sits 0.09 V below
VDDA.
The worst cases put an edge 9 ns before the opening of the sampling memory.
At that opening the sampling memory's gate-source voltage is still 9 mV away from its quiet value,
and the doubler input sits 14 mV away from its quiet value, because the holding memory's VS kick
has pushed a current pulse into the doubler input, which recovers over tens of nanoseconds.

Changes tried at typical:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst shift at 50 mV
     - Kept
   * - 0.1 pF from the M4 gate to VDDA, so that the gate-source voltage of M4 holds across an edge
     - 330 to 200 nA (stand-in load)
     - yes
   * - 0.3 pF in that place instead
     - 585 nA (stand-in load)
     - no
   * - 0.5 pF from VS to VSS
     - 221 nA, phase margin 40 degrees (stand-in load)
     - no
   * - M4 of 32 um by 1 um, saturated at the 0.1 V drop
     - 343 nA (stand-in load)
     - no
   * - both gate capacitors, the outer capacitor of S2 and the Vref and cascode filters referred to
       VDDA instead of VSS, so that gate and source move together
     - no result, the operating point failed at typical
     - no

This row is not met, and with the real load it is missed by a factor of about 37.
A filter on the supply of M4 cannot help, because the square wave's half period of 100 ns needs
a time constant far above the nanoseconds that the 0.1 V drop allows.
A cure needs a follower whose output does not hang on VDDA through a device near its linear
region, and a doubler input that recovers within a few nanoseconds, so it is a change of the
architecture and needs its own review.
