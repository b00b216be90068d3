Controller left unknown in co-simulation
========================================

In the first d_cosim run of the convert bench the controller never started, and VALID never rose.
RST_N was low from time zero and was released at 30 ns, before the first clock edge.
Icarus takes the level that a d_cosim input has at time zero as the net's initial value, so no
falling edge reached the asynchronous reset and every register stayed unknown.
The benches now start RST_N high, pull it low at 2 ns and release it at 230 ns, after one clock
rise, so the reset acts on its edge and again on the clock.
