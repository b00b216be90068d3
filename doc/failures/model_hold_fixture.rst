Model hold error from a one-memory testbench
============================================

The first fit took the hold error from one memory that sampled the stage's residue while an ideal current
source fed the doubler, as the hold bench does, with the source switched off at the clock rise. At tt its
memory gained 26 nA on opening at 13.9 uA. On the whole stage, with memory A holding and its hold gate
released by the phases cell, memory B lost 77 nA at 13.8 uA, so the model missed the
transistors' held residue at 14 uA by 1.2 LSB (limit 0.25 LSB).

The charge that S1 leaves on the held gate depends on how the residue node moves in the nanosecond in
which S1 opens. An ideal source that stops at the clock rise moves it earlier than a memory released
through the phases cell. Releasing memory A 2 ns or 3 ns later changed the loss at 13.6 uA by only 1 nA, so
the timing of the phases cell's own edges is what matters, not the order of hold and opening.

Mended by fitting the hold error on the whole stage: memory A takes a current through the doubler,
holds it while memory B takes the residue with the digit from the comparators, and memory B's sampled
and held currents give the fit. The model then agreed with the transistors to 0.19 LSB at 2, 8 and
14 uA at tt.
