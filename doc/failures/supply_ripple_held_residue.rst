Held residue moved by supply edges
==================================

The ripple bench, one stage with a 50 mV square wave on VDDA, moves the held residue by up to
238 nA at typical, 336 nA at ss_cold and 571 nA at ff_hot, against the specification's 31 nA.
The residue moves most when a supply edge falls within about 50 ns before the opening of the
sampling memory or before the end of the hold.
Each 1 ns edge passes through M4 to the follower output VS, which jumps by about 28 mV of the
50 mV step before the loop pulls it back in a few nanoseconds.
The holding memory then delivers a current pulse into the doubler input, whose node recovers
over tens of nanoseconds, and the sampling memory stores what is left at its opening.

Four changes were tried at typical:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst shift
     - Kept
   * - 0.1 pF from the M4 gate to VDDA, so that the gate-source voltage of M4 holds across an edge
     - 330 to 200 nA
     - yes
   * - 0.3 pF in that place instead
     - 585 nA
     - no
   * - 0.5 pF from VS to VSS
     - 221 nA, phase margin 40 degrees
     - no
   * - M4 of 32 um by 1 um, saturated at the 0.1 V drop
     - 343 nA
     - no

This row is not met. The next steps are a faster doubler input node, so that a pulse dies out
before the opening, and a local RC filter on the source of M4, which needs part of the 0.12 V
drop.
