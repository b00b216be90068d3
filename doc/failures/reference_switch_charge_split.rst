Reference switch injected less charge than the sampling switch
==============================================================

With S2 sampling the filtered Vref directly, the hold error at typical was 40 nA with an offset of
90 nA that grew with the memory current, so the cancellation was incomplete.
At the opening, the Mm gate moved by 2.4 mV and the M3 gate by only 1.7 mV.
S1 opens between the memory gate capacitor and the memory terminal, a small capacitance, while S2
opened between an equal gate capacitor and the 3 pF Vref filter, which took most of the channel
charge of S2.
S2 now samples Vref through a 100 kohm rppd resistor onto a small MIM capacitor, so that its outer
node looks like the memory terminal during the opening and settles again within the sample phase.
The hold error at typical fell to 9 nA.
Note that the balance depends on a few femtofarads on the memory terminal and the residue node,
so the capacitor on that node must be checked again against the drawn layout and the real
residue node.
