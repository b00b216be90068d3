Whole circuit without an operating point at ss_cold_hv
======================================================

After the doubler's output units and standing source were resized for a gain of 2.025, the convert
bench found no operating point at the range crossing ss_cold_hv (ss, 1.26 V, -40 C, passives at wcs):
signoff sim benches/crossings.toml convert --corner ss_cold_hv --samples 0, in a clean clone of commit
6a5b5b2 on 2026-12-24, si_memory extracted. ngspice's gmin stepping, source stepping and transient
start all failed ("Transient op failed, timestep too small"). Before the resize the same case converged
and read 3.2 uA with a code error of 0.2 LSB; the four other benches of the crossings ran at this
corner, and convert ran at the three other crossings.

The held gates have no DC path at time zero and start from .ic at VDDA less 0.67 V. A hand-run scan of
that level over 0.55, 0.62, 0.67, 0.72 and 0.77 V below VDDA, on the first 20 ns of the same deck,
failed at every level, so the start of the held gates is not the cause. The same kind of failure has
been seen at node iref in the cft bench and in the model bench's stage transient, which pointed at the
start of the bias loop around IREF with the larger doubler standing source; the analysis below found
the cause in the doubler instead.

Cause: a scan of the supply at ss and -40 C on the first nanosecond of the same deck (run by hand with
ngspice on 2026-12-24, commit 5bca0d6) found the operating point at 1.14 V and none at 1.20, 1.23 or
1.26 V. At time zero no memory drives HIN, so the doubler's output units sink only about twice the 2 uA
shift current against the 8.2 uA of the residue node's standing source, and the residue node sits at
VDDA less about 25 mV, where the standing source's cascode leaves saturation. Newton's method then
diverged (not a number in every node) unless the four nodes of the doubler's output-side regulator (its
output TCO, its input AO, its mirror diode and its tail) started near their working levels; starting
the residue node, the digit sources, the bias loop or the input-side regulator near theirs did not help.
With the 1.14 V solution as a start for those four nodes alone the operating point converged at 1.26 V.

Fix: benches/harness.sp, which the whole-circuit benches include, starts those four nodes with a
.nodeset at the levels found at 1.14 V (TCO 0.66 V, AO 0.33 V, the diode 0.42 V, the tail VDDA less
0.28 V). The circuit is unchanged. signoff sim of convert at ss_cold_hv then converted 3.2 uA to code
52, a code error of 0.8 LSB, and the three other crossings gave the codes that they gave before (document
"Range crossings"). The CI run on the commit with the change printed the same adc16 figures as before it,
and make testmode, which includes the same harness, moved by 0.02 % at most in its errors and by 0.1 to
0.6 nA per 100 us in four of its nine droops (datasheet, section "Test mode").

The crossing fails again on the circuit with the test mirror's copy regulator and the reference replica
(note "Whole circuit without an operating point at ss_cold_hv, again").
