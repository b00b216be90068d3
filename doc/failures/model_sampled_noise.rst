Sampled noise above its budget
==============================

The architecture budgets 20 nA rms of input-referred noise, which with the 18 nA of quantization leaves
an ENOB of 6.5. The .noise estimate of the model bench is 48 nA rms per sample at tt (47 to 48 nA over the
three corners), and the model's ENOB for a full-scale sine with that noise is 5.2 at tt (5.1 to 5.3 over
the corners), so the stretch row is missed.

About 31 nA come from the memory taking the residue: kT/C on both gates, its follower and its own channel
noise within its sampling bandwidth of 35 MHz, and the doubler and the sources on the residue node. About
37 nA come from the holding memory, whose current noise (near 2.5 pA per root hertz at 10 MHz, more than
its memory transistor's thermal noise alone) reaches the sampling memory doubled. The estimate
integrates from 100 kHz and takes no credit for the part of a memory's own low-frequency noise that
cancels between its sampling and its holding, which is a small share of either part.

Not mended. The sampling bandwidth and the holding memory's noise current set most of it: a larger gate
capacitor narrows the bandwidth but slows the settling that the cycle allows, and the follower's and
the cascodes' share of the holding noise has not been split by device.
