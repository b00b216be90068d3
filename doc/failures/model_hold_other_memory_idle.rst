Hold points read while the other memory idled
=============================================

The earlier model bench took each of memory B's hold points from three cycles of the whole stage:
memory A took a residue of an ideal held-current source, held it while memory B took the residue, and
then stayed idle while memory B held. At tt without mismatch (signoff sim of model at tt with eight
samples, commit 9b58078, 2026-12-24) memory B held 29 nA above what it sampled at 1.96 uA, 8 nA above at
8.33 uA, 52 nA below at 12.45 uA and 88 nA below at 13.76 uA. In a transient in which the memories
alternate as in a conversion (20 cycles of a fit deck of the present kind, run by hand with ngspice at
tt, si_memory extracted, not committed) memory B held 13 nA above at 4.4 uA, 7 nA below at 11.6 uA and
14 nA below at 13.8 uA. The model of the earlier bench read one to two codes below the transistors at
fifteen of the sixteen adc16 currents at tt.

Cause: a held current moves while the other memory is idle, with its sampling switch open and its drain
joined to nothing. 122 ns into the cycle it sat 11 nA above its value at the end of the cycle at 4.2 uA,
level at 8.5 uA and 27 nA below at 11.8 uA, and it returned within about 60 ns once the other memory
joined the residue node at 135 ns. It did not move in a cycle in which the other memory took the pin. In
a conversion the other memory always joins the residue node before the held current forms the residue,
so the value at the end of the cycle is the one that counts, and the earlier fixture read the shifted
one. The earlier model also gave memory A memory B's hold transfer, for its residues and its input
sample alike. In tt sample 1 of the same hand run memory A's residues held 23 to 61 nA low and memory
B's 9 nA high to 11 nA low, and memory A's input samples held about 10 nA below its residues.

Fix: the fit transient of the model bench now alternates the memories as in a conversion, reads every
held current 2 ns before the end of its cycle, and fits a hold transfer for each memory and an input
transfer from the pin (see "Real-number model"). Compared with the earlier bench at tt (signoff sim of
model at tt with eight samples, commits 9b58078 and 7ed6e0b, 2026-12-24, three runs at a time):

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier bench
     - Conversion-like transient
   * - dnl_lsb, eight samples
     - 0.05 to 0.33
     - 0.07 to 0.37
   * - missing_codes, eight samples
     - 0
     - 0
   * - dnl_lsb, no mismatch
     - 0.16
     - 0.29
   * - residue_error_lsb, no mismatch
     - 0.19 (memory A forced to the transistors' held current)
     - 0.04 (from the pin)
   * - run time of a sample
     - 105 to 147 s
     - 86 to 94 s

In the model with the earlier bench's parameters at tt, memory B's new hold transfer alone raised the
DNL from 0.16 to 0.26 LSB. Its error changes less over the range than the earlier fit's, and the
doubler's gain of 2.025 was chosen to offset the larger droop of that fit (note "Doubler gain raised
without its standing source"), so that choice rests on the shifted hold points.
