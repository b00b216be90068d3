Phase margin of the output regulator
====================================

The doubler testbench gave the output regulator 52.3 degrees of phase margin at tt and 50.4 degrees at
ff_hot, with 14 uA held and the sampling memory joined to the residue node (schematic), against the 60
degrees that the specification asks of every feedback loop. The input regulator had 66 degrees or more
at every corner.

Those first figures came from driving the shared reference of both regulators at once. The input loop
then moved HIN and with it the output current, and that answer added to the output loop's own. With the
output regulator's reference gate given its own node (drefo, joined to dref through 10 kohm that carries
no current) and driven alone, the same case read 58.8 degrees at tt and 59.8 degrees at ff_hot. The
crossing sat near 14 MHz, where the pole of the amplifier's mirror load (1 um by 4 um) and the memory's
gate on the residue node take their share of the phase.

Both cascode lines now carry 0.15 pF (10 um by 10 um) instead of 0.1 pF, which moves the crossing to about
10 MHz. The worst margin is 67.3 degrees at tt, 72.0 degrees at ss_cold and 67.0 degrees at ff_hot. The
larger capacitors raised the worst shift of the ripple testbench's stage split from 25.7 nA to 27.7 nA at
tt.
