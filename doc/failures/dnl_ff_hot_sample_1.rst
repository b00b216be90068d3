DNL of one mismatch sample at ff_hot
====================================

Figure: the model bench's DNL at ff_hot, mismatch sample 1, is 0.848 LSB against the limit of
0.75 LSB. Codes 51 and 77 are 0.85 and 0.79 LSB wide; they are the codes at the first stage's two
decision points (the fitted thresholds are 3.21 and 4.84 uA). The fitted parameters are those of the
CI run on commit 048b314 (model bench, this machine, 2026-12-25); the code-density ramp of that run and
the ramp that now follows each sample's transfer give the same figure. Every other corner and sample of
the row lies between 0.15 and 0.59 LSB.

Cause, from converting that sample's model with groups of its parameters replaced by those of the run
at ff_hot without mismatch (Icarus, the model's own testbench):

- comparator thresholds: 0.43 LSB
- memory B's hold transfer: 0.40 LSB
- the doubler's curvature: 0.54 LSB
- the doubler's gain: 0.56 LSB
- the doubler's offset: 0.69 LSB
- the digit sources, memory A's hold transfer, the input path or the residue curvature: 0.85 to
  0.88 LSB, no better

No one term makes the miss. In that sample the doubler's quadratic term is 0.0021 (-0.00002 without
mismatch), the high comparator sits 0.21 uA lower than without mismatch, and memory B's hold slope is
+0.70 % (+0.36 % without mismatch); each of these moves the two decision codes, and together they make
them 0.85 and 0.79 LSB wide.

Before the test mirror's regulator and the reference replica were added, the same seeds gave 0.09 to
0.39 LSB at ff_hot. The devices added to the circuit change what the fixed seeds draw for every other
device, so sample 1 is now another draw, not the same draw made worse.

Not mended. The row stays on the pending list with this figure. No attempt on the circuit has been made
yet.
