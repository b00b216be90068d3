Memory benches stopped by the solver at the corners
===================================================

After the bias cell gained its cascoded source mirror, the feedthrough testbench stopped at
ss_cold with a failed operating point and at ff_hot with "timestep too small" on the reference
pin, while the same deck ran in plain ngspice.
Two causes were found.
The reference case tied the follower gate to Vref through 1 ohm, which against the 0.3 pF gate
capacitor forms a time constant of a fraction of a picosecond.
The held gates also have no DC path at time zero, and at ff_hot the operating point settled with
the follower dead (VS at VDDA, M4 fully on), so the first sample had to restart the loop in one
step.
The tie is now 10 kohm, still a few nanoseconds against a 125 ns hold, and the hold and feedthrough
testbenches sample for the first 20 ns so that the operating point has a working follower.
The ripple testbench does the same for memory A.
A nodeset near the reference diode voltage starts the operating point in the bias cell's working
state.
