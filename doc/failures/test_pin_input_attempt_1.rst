Test pin against IIN, first attempt: reference switch plate charged from the unfiltered reference
=================================================================================================

At the end of cycle 0 the pin still rises by 7 to 15 mV per us, so memory A samples 22 to 50 nA
that the 2 pF photodiode and the shunt take, and ITEST misses memory A's held current less its sampled
current less IIN by 2.6 to 3.9 % at 1 uA (testfreeze, si_memory extracted). Memory A's VS follows VREF
while S2 samples it, and VREF climbs back at about 12 mV per us at tt from a droop of 43 mV (54 mV at
ff_hot). Each closing of S2 draws about 15 fC into its bootstrap plate through the 1 Mohm filter.

The bootstrap follower of S2 (xb3) was moved from VR to the bias cell's unfiltered replica node, a new
port of si_memory drawn into the layout. On the whole circuit with si_memory as a schematic the droop
fell to 8 mV and the reading against IIN to 1.04, 1.27 and 1.26 % at 1 uA (tt, ss_cold, ff_hot). On
the drawn cell the feedthrough reduction fell from 89.1, 86.4 and 90.4 % to 67.3, 89.0 and 53.5 %
(cft, extracted), below the specification's 80 %.

Cause of what remains. S1's follower stays on D, so at the opening S1 still kicks D through its
follower's gate overlap and channel while S2 no longer kicks VR. The two switches no longer inject alike,
and the imbalance depends on the corner, so no one size of VR's capacitor restores it. The change was
taken out.
