Residue sample not settled at the ends of the range
===================================================

The settle bench steps the residue that memory B samples from 14 to 2 uA and from 2 to 14 uA of
memory current, on a stage with both memories, the input path, the doubler, both comparators and the
idle test mirror, with si_memory extracted. Memory A holds 13 uA or 3 uA (an input of 9 uA or -1 uA),
and memory B's residue current is read 115 ns after it joins the residue node, against the value that
the same step reaches when the sample runs on with the clock stopped. The budget is 0.1 LSB (6.25 nA).

First version
-------------

The first version started Vref at its DC operating point and took the settled value 900 ns after the
join. At ff_hot it gave 7.2 nA for the step down and 6.9 nA for the step up (signoff sim signoff/lansi.toml
settle --corner ff_hot --samples 0, 2026-12-24, before commit 6f0ecb5). A copy of the run deck with Vref
started 36 mV lower, at 0.72 V, gave +6.7 nA for the step down against -7.2 nA, and 8.4 nA for the
step up.

Two causes were found in copies of the run deck run by hand at ff_hot:

- In operation Vref sits far below its DC level, because each closing of S2 lifts the bootstrap's
  lower plate to VR and takes that charge through the 1 Mohm filter. In a 14 us run of cycles 0 and 1
  repeated at 4 uA of input, Vref settled at 0.690 V against 0.756 V at its DC operating point, and VS
  of both memories followed it down. The bench ran 1 us from the operating point, so Vref was still falling by
  several mV a cycle when the residue was read.
- With the clock stopped, Vref relaxes back towards its DC level, VCP moves, and memory A's held
  current droops. The value 900 ns after the join therefore drifts by 2 to 16 nA per us, depending on
  the step, the corner and where Vref started.

The bench now measures the mean current that both memories draw from Vref from 250 ns to 750 ns in a
first run at 4 uA of input (75 nA at ff_hot), and starts Vref with that load on it at the DC operating
point only, which puts it at 0.687 V at ff_hot, within 3 mV of the 14 us run. The held gates start at
that level. The settled value at the read is taken from the line through the reads 400 ns and 700 ns
after the join, which removes the drift.

Result
------

signoff sim signoff/lansi.toml settle --corner CORNER --samples 0 with the bench of commit 6f0ecb5,
2026-12-24, si_memory extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - 14 to 2 uA (nA)
     - 2 to 14 uA (nA)
     - Run time
   * - tt
     - 14.0
     - 1.9
     - 118 s
   * - ss_cold
     - 12.0
     - 17.0
     - 102 s
   * - ff_hot
     - 16.1
     - 17.0
     - 97 s

Every corner misses 6.25 nA by more than twice.

Cause
-----

In copies of an ff_hot run deck with Vref started as above, the residue of both steps overshoots its
settled value after the join and stays within 6.25 nA of it only from about 185 ns after the join,
against the 115 ns that the cycle leaves. In the step to 14 uA, VS of the sampling memory sags by
44 mV when its current rises and recovers with a time constant of about 35 ns, and the gate follows
it. In the step to 2 uA, the drain of the sampling memory floats close to VDDA while the memory is
neither holding nor joined (the first 135 ns of the cycle), so when S1 closes the gate shares charge
with the drain and jumps above its 2 uA level, and the memory starts nearly off (in the first version
at ff_hot the drain sat at 1.17 V and the gate jumped from 0.68 V to 0.96 V, against 0.85 V at 2 uA). The gate capacitors are 0.3 pF as the plan keeps them.

Fix
---

None was made for this row itself. Since VREF became the reference replica's own node, with no filter
resistor (note "Hold error of the cancelled memory in conversion"), the settle testbench gives 2.7 nA
at ff_hot, 15.1 nA at tt and 10.6 nA at ss_cold (signoff sim of settle at each corner, si_memory
extracted). Why the change helps most at ff_hot has not been analysed. The row, which is judged at
ff_hot, is met.
