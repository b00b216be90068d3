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
the command that `make crossings` runs, with si_memory extracted, on the circuit with the doubler drawn
for a gain of 2.025. hold, fvf, doubler and testpin ran on 2026-12-24 in a clean clone of commit
6a5b5b2, two runs at a time. convert, which converts 3.2 uA on the whole circuit, ran at the four
crossings on 2026-12-24 on commit 5bca0d6 with the harness's start levels of the doubler's output-side
regulator (the change that follows that commit), one run and then three at a time. The other benches
are those of the sign-off.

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
     - 0.8
     - 0.2
     - 0.8
     - 0.8

Every case is inside its limit. convert at ss_cold_hv found no operating point on the circuit with the
doubler drawn for a gain of 2.025 until the whole-circuit harness started the doubler's output-side
regulator at its working levels (note "Whole circuit without an operating point at ss_cold_hv"). The
three other crossings gave the same codes (51, 52 and 52) with and without those start levels.

The memories hold at time zero, so their held gates have no DC path and every bench sets them with
.ic. The whole-circuit benches (convert and adc16) start them at VDDA less 0.67 V. hold and ripple
start them at VDDA less 0.64 V in a first short run and then at the Vref that its operating point finds,
and cft starts the memory gate at 0.68 V. A fixed 0.6 V had left ngspice without a solution at
ss_cold_hv in the first runs of hold and convert.
