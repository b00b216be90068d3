Small MIM capacitors left open in LVS
=====================================

The first LVS of the drawn si_memory (``signoff extract signoff/si_memory.toml si_memory``) found
the top plates of the 4.6 um reference capacitor and the 6 um Miller capacitor connected to
nothing.
The kit's cmim PCell insets its TopMetal1 plate by 0.41 um at 4.6 um and by 0.48 um at 6 um, but by
only 0.22 um from 8 um upwards.
The TopMetal1 tab that the layout script draws to each top plate ended 0.3 um inside the MIM, so it
reached the plate of the larger capacitors only.
The tab now runs over the whole height of the plate, which also keeps the 1.26 um plate of a 2 um
capacitor from standing alone under the TopMetal1 minimum width.
