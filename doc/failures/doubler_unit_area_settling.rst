Doubler units of 20 to 40 um2 settle too slowly
===============================================

Units of 32 um2 (W 8 um, L 4 um) left 24 nA of held-current error at typical and 48 nA at ff_hot,
120 ns after a step from 14 to 2 uA. Units of 20 um2 left 20 to 44 nA. The limit is 6.25 nA.

At 2 uA the input conductance is that of weak inversion, and HIN carries the gates of all six units
plus the comparator copies, so the time constant grows with unit area.

Units of 6 um2 (W 2 um, L 3 um) are used. Because the degeneration turns most of the threshold
mismatch into an offset at high current, the fitted gain still stays within its budget over eight
mismatch samples. The smaller units raise the offset and the curvature that mismatch leaves.
