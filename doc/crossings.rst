Range crossings
===============

The sign-off corners pair the slow process with the low supply and the cold end, and the fast
process with the high supply and the hot end. `make crossings` runs the shortest bench of each block
once at the other pairings of the specification's ranges, outside CI, with the corners defined in
benches/crossings.toml:

- ss_cold_hv: ss, 1.26 V, -40 C, passives at wcs
- ff_hot_lv: ff, 1.14 V, 85 C, passives at bcs
- tt_passives_wcs and tt_passives_bcs: tt, 1.2 V, 27 C, with the resistors, capacitors and HBTs at
  wcs or at bcs

The figures below come from `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`,
the command that `make crossings` runs, with si_memory extracted, run on 2026-12-24 in a clean clone of
commit 6a5b5b2, two runs at a time, on the circuit with the doubler drawn for a gain of 2.025. convert
converts 3.2 uA on the whole circuit; the other benches are those of the sign-off.

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ss_cold_hv
     - ff_hot_lv
     - tt_passives_wcs
     - tt_passives_bcs
   * - hold, hold error over 0 to 8 uA (at most 30 nA)
     - 19.1
     - 18.2
     - 18.2
     - 15.3
   * - fvf, follower phase margin (at least 60 deg)
     - 67.0
     - 83.4
     - 66.6
     - 77.7
   * - doubler, worst phase margin of the doubler's loops (at least 60 deg)
     - 71.9
     - 68.7
     - 70.1
     - 64.1
   * - testpin, test-pin error at 1, 4 and 7 uA (at most 2 %)
     - 0.14
     - 1.66
     - 0.38
     - 0.64
   * - convert, code error at 3.2 uA (the convert row allows 4 LSB)
     - no operating point, not met
     - 0.2
     - 0.8
     - 0.8

Every case that ran is inside its limit. convert at ss_cold_hv found no operating point: gmin stepping,
source stepping and the transient start all failed, and a hand-run scan of the held gates' starting
level (VDDA less 0.55, 0.62, 0.67, 0.72 and 0.77 V, the first 20 ns of the same deck) failed at every
level, so the starting level of the held gates is not the cause. The case stays in as a miss, on the
pending list, with the note "Whole circuit without an operating point at ss_cold_hv". It had run on the
circuit before the doubler's output units and standing source were resized for a gain of 2.025, with a
code error of 0.2 LSB.

Both memories hold at time zero, so their held gates have no DC path, and the whole-circuit benches
start them from a level set with .ic that follows the supply (VDDA less 0.64 V in hold and ripple, less
0.67 V in convert and adc16); a fixed 0.6 V had left ngspice without a solution at ss_cold_hv in the
first runs of hold and convert.
