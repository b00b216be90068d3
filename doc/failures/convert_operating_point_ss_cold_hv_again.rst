Whole circuit without an operating point at ss_cold_hv, again
=============================================================

Figure: the convert bench at the range crossing ss_cold_hv (ss, 1.26 V, -40 C, passives at wcs) finds
no operating point: ngspice's gmin stepping, source stepping and transient start all fail, every node
ending as not a number (signoff sim benches/crossings.toml convert --corner ss_cold_hv --samples 0,
tree of commit 343c8f2, 2026-12-25, si_memory extracted). The same bench converged there after the
harness started the doubler's output-side regulator at its working levels (note "Whole circuit without
an operating point at ss_cold_hv"); since then the test mirror has gained its copy regulator and return
sink, and VREF has moved onto the reference replica's own node. The sign-off corners and the three other
crossings converge.

Tried on a copy of the harness with a deck that runs only the first 4 ns of the whole circuit, at
IIN = 0 and 3.2 uA (signoff sim with benches/crossings.toml, 2026-12-25):

- ngspice's op analysis, which leaves out the held gates' .ic: converges at 1.26 V and -40 C.
- A .nodeset of VREF at the held gates' start (VDDA less 0.67 V): converges at 3.2 uA, fails at 0 uA.
- The same with VCP, or VREF at VDDA less 0.6 V: fails at 3.2 uA.
- VREF with the copy regulator's nodes (its reference, its tail, its amplifier's diode, the return
  diode's gate): converges at 0 uA, fails at 3.2 uA.
- VREF with the reference replica's nodes, or with both sets and VCP: fails at both currents.
- The doubler's regulator tail started at 0.87 V, its level at 1.26 V, in place of VDDA less 0.28 V:
  converges at one current and fails at the other, with or without VREF.
- HIN and the residue node at their levels, alone or with VREF, TPC and the return diode: fails at both.
- More gmin and source steps (100 each), or more iterations with one gmin step: fails at both, or
  converges at 0 uA only.

No start converged at both currents, so none of these is a cure; the convergence depends on where
Newton's method happens to land. The cause is not found. What is known: the operating point converges
when the held gates are left free and fails when .ic holds them, and in the earlier case the residue node
sat near VDDA at time zero, with no memory driving HIN, where the standing source's cascode leaves
saturation.

Not mended. The crossing stays open on the pending list as crossings:convert:ss_cold_hv.
