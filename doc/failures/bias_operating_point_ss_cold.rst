Operating point failed at ss_cold
=================================

The hold bench stopped at ss_cold with a failed operating point and "timestep too small" on the
reference pin.
Two causes were found.
The branch that makes the sink cascode bias was itself cascoded from that bias, so zero current
was a valid state of the bias cell, and the solver could not leave it at -40 C.
The bootstrap capacitor plates and the held gates also have no DC path while their switches are
off.
The mirror branch that feeds the cascode bias is now a plain sink, so the bias cell has a single
state and needs no start-up circuit, and the memory benches set a shunt of 1e12 ohm to ground
on every node (option rshunt), which moves a held gate by well under a picoampere of error.
