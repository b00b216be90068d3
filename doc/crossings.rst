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
the command that `make crossings` runs, with si_memory extracted, run on 2026-12-23 on the circuit of
commit e9af8c0, before the doubler's output units and standing source were resized for a gain of 2.025. convert converts 3.2 uA on the whole circuit; the other benches are those
of the sign-off.

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ss_cold_hv
     - ff_hot_lv
     - tt_passives_wcs
     - tt_passives_bcs
   * - hold, hold error over 0 to 8 uA (at most 30 nA)
     - 18.2
     - 18.1
     - 18.3
     - 15.3
   * - fvf, follower phase margin (at least 60 deg)
     - 67.0
     - 83.4
     - 66.6
     - 77.7
   * - doubler, worst phase margin of the doubler's loops (at least 60 deg)
     - 71.9
     - 68.8
     - 70.1
     - 64.1
   * - testpin, test-pin error at 1, 4 and 7 uA (at most 2 %)
     - 0.14
     - 1.66
     - 0.38
     - 0.64
   * - convert, code error at 3.2 uA (the convert row allows 4 LSB)
     - 0.2
     - 0.2
     - 0.2
     - 0.2

Every case is inside its limit. The first runs of hold and convert at ss_cold_hv found no operating
point: both memories hold at time zero, so their held gates have no DC path and the benches start
them from a level set with .ic, and a fixed 0.6 V (0.5 V for the follower gate of hold) left ngspice
without a solution there. The benches now start both held gates at a level that follows the supply
(VDDA less 0.64 V in hold and ripple, less 0.67 V in convert and adc16), which converges at all seven
corners in hand-run first steps of each deck; the table gives the reruns. The hold figures at
ff_hot_lv and at the two tt cases and the convert figures at ff_hot_lv and at the two tt cases come
from the first runs, with the earlier starting level; the circuit is the same.
