Test pin under mismatch
=======================

The testpin testbench over eight fixed-seed mismatch samples (signoff sim of testpin with 8 samples,
schematic) gave 0.39 to 20.9 % at tt against the specification's 2 %, with four samples outside, and
up to 25.3 % at ss_cold and 17.4 % at ff_hot. The nominal figures are 0.47, 0.18 and 1.40 %.

The test mirror copies the whole held current J + x at full scale and returns J and the doubler's
2 uA shift from a separate PMOS source of 6 uA. ITEST is the difference of two currents of 6 to 13 uA,
so a 1 % mismatch of the return source against the standing currents is 60 nA, which is 6 % of the
1 uA case. The copy's own units have the doubler's small area (2 um by 3 um) for the same reason.

A test mirror that takes J from the held current with the bias cell's own sink, turns the doubler's
shift off in test mode, and copies only x through large matched devices was started but not finished,
so it is not in the circuit. The row stays on the pending list.
