Model bench above its time budget
=================================

The architecture's CI budget gives the model bench and the planted fault that reruns its dnl row 30
CPU-minutes each, 27 runs each, which is about 60 s a run. The earlier bench took 105 to 177 s a run at
tt, three quarters of it in a stage transient of 19 cycles (28 at tt without mismatch). The bench with
the conversion-like transient takes 86 to 94 s a run at tt and 67 to 81 s at ff_hot, three runs at a
time on this machine (signoff sim of model with eight samples, commit 7ed6e0b, 2026-12-24), so the
budget is still missed by about half.

With ngspice's rusage on a copy of the tt run's deck, the transient of 12 cycles (130 ns and eleven of
250 ns) took 75 s for 6056 accepted and 1556 rejected time points and 26,500 Newton iterations, 2.8 ms
each, of which 87 % went into loading the device models. That is about 2300 iterations a cycle, against
about 1900 in the earlier bench's 28 cycles (144 s for 53,300 iterations at tt), because every cycle
now switches both memories and the residue node. The dc sweeps, the operating points and both .noise
runs take the other 16 to 31 s, most of it in starting each analysis (1 to 2 s each) rather than in its
points (about 10 ms each).

Tried:

- A largest step of 2 ns in place of 1 ns on a 20-cycle deck of the same kind at tt (hand run): 21 % fewer
  time points but only 6 % less time, because the switch edges set the steps, with the held currents
  within 0.3 nA. Not kept, because 1.5 ns and 2 ns stopped on a time step too small at ss_cold before
  (note "Model bench stopped by a time step in one sample").
- The digit-0 sweep at 0.2 uA with a fine sweep across each comparator's crossing, found by a measure in
  the deck: about 3 s slower than one sweep at 0.02 uA over the rising half, because each dc analysis
  starts from scratch. Not kept.
- alter on sources and resistors between the dc analyses in place of alterparam and reset, which
  reloads the deck: about 7 s less, kept.

Cause: five input samples and a hold transfer for each memory need at least eleven cycles after the
first. Each input sample takes two cycles (memory A takes the pin, then holds while memory B takes the
residue), and memory A's residue takes the first one. At about 6 s a cycle the transient alone is over
the 60 s.

Not mended. Fewer pin currents or no residue of memory A's own would drop two cycles each and the input
transfer or memory A's hold transfer with them.
