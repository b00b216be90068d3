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
been seen at node iref in the cft bench and in the model bench's stage transient, which points at the
start of the bias loop around IREF with the larger doubler standing source; that has not been
analysed yet.

Open: the case is on the pending list. The next steps are a nodeset of the doubler's nodes at the new
standing current and a look at the bias loop's start at node iref.
