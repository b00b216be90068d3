Hold error of the cancelled memory in conversion
================================================

The hold testbench runs one memory with VREF and VCP started at their DC levels, and gave 27.8 nA at
ss_cold against the specification's 30 nA. In conversion the levels are not the DC ones. Each closing
of S2 draws about 15 fC into its bootstrap plate, and through the 1 Mohm filter that held VREF 31 mV
low at ss_cold (43 mV at tt and 54 mV at ff_hot) once the conversions had run for a few microseconds.
VS follows VREF, while VCP, which draws no current, fell by only 12 mV, so the source-drain voltage of
Mm lost about 19 mV against the DC levels and was about 0.19 V at 12 uA at ss_cold. Mm then sits at the
edge of saturation, and the step of its drain from the gate level while it samples to HIN while it holds
moves its current.

The adc16 testbench now reads memory A's hold step in each of its sixteen conversions and in two more
at 0 and 8 uA: its current over the last 5.5 ns before its switch opens at the end of cycle 0, and over
the last 5.5 ns of cycle 1, where memory B takes the residue. With the 1 Mohm filter the error with its
mean removed was 37.8 nA at ss_cold, 23.7 nA at tt and 18.9 nA at ff_hot over the conversions from 0 to
7.8 uA, with the step falling from -0.5 nA at 0 uA to -59.3 nA at 7.8 uA at ss_cold (si_memory
extracted; the 8 uA conversion fell outside that run).

Fix. VREF is now the replica's own node: a copy of M3 at its own 8 uA, 11.5 kohm from VDDA, with the
3 pF capacitor to VDDA and no filter resistor. With the node's own impedance of about 15 kohm (the
resistor and the copy's 1/gm, a hand estimate) it recovers from each closing of S2 with a time constant
of about 45 ns, so VS keeps the level that the design gives it. The replica costs 4 uA more than the
half-size copy that it replaces. On the same testbench the error became 24.7 nA at ss_cold and 10.5 nA at ff_hot over all
eighteen conversions, with the step at ss_cold between +0.2 nA and -40.7 nA.

A filter resistor of 100 kohm in place of 1 Mohm also held VREF within a few mV and gave 24.8 nA at
ss_cold, but VREF then recovered from each closing over about 0.4 us, inside memory A's sample of
cycle 0, and the current that the pin still draws at that sample grew from 32 to 50 nA at tt
(testfreeze at 1 uA).
