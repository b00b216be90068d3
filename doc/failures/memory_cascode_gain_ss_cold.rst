Hold error at ss_cold from a short memory cascode
=================================================

At ss_cold the hold error was 50 nA while typical and fast-hot met the limit.
The held current fell short of the sampled one by 68 nA at the top of the range and exceeded it
at the bottom.
The memory terminal D sits at the gate voltage while sampling and at the doubler input while
holding, and at ss_cold the two differ by -0.13 to +0.13 V over the range.
The cascode was 8 um by 0.2 um, whose gain of about 40 let the drain of Mm follow D by 3 mV,
enough for the short Mm to change its current through its output conductance.
Mm's cascode, and M3's with it, are now 16 um by 0.4 um, which keeps the overdrive and raises the
gain, and the hold error at ss_cold is 21 nA.
