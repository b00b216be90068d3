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
the command that `make crossings` runs, with si_memory extracted, on 2026-12-25 in the tree of commit
343c8f2 (the changes after it touch only documents), up to eight runs at a time. The other benches are
those of the sign-off.

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ss_cold_hv
     - ff_hot_lv
     - tt_passives_wcs
     - tt_passives_bcs
   * - hold, hold error over 0 to 8 uA (at most 30 nA)
     - 12.0
     - 10.6
     - 10.1
     - 8.6
   * - fvf, follower phase margin (at least 60 deg)
     - 65.4
     - 80.2
     - 64.5
     - 75.0
   * - doubler, worst phase margin of the doubler's loops (at least 60 deg)
     - 70.1
     - 69.1
     - 70.3
     - 64.7
   * - doubler, the test mirror's copy regulator in test mode (at least 60 deg, the project's own row)
     - 70.3
     - 68.6
     - 71.1
     - 68.2
   * - testpin, test-pin error at 1, 4 and 7 uA (at most 2 %)
     - 0.52
     - 0.81
     - 0.52
     - 0.54
   * - convert, code error at 3.2 uA (the convert row allows 4 LSB)
     - no operating point
     - 0.2
     - 0.8
     - 0.8

Every case that ran is inside its limit. convert at ss_cold_hv finds no operating point: ngspice's gmin
stepping, source stepping and transient start all fail, with the held gates started from .ic as in every
whole-circuit bench. It converted 3.2 uA to code 52 there once the harness started the doubler's
output-side regulator at its working levels, before the test mirror's copy regulator and the reference
replica were added; with them it fails again (note "Whole circuit without an operating point at
ss_cold_hv, again"). The three other crossings give codes 51, 52 and 52, as before.

The memories hold at time zero, so their held gates have no DC path and every bench sets them with
.ic. The whole-circuit benches (convert and adc16) start them at VDDA less 0.67 V. hold and ripple
start them at VDDA less 0.64 V in a first short run and then at the Vref that its operating point finds,
and cft does the same from 0.68 V. A fixed 0.6 V had left ngspice without a solution at
ss_cold_hv in the first runs of hold and convert.
