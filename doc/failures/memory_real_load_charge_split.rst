Charge split moved by the real residue node
===========================================

With the memory benches loaded by the doubler, both comparators and the idle test mirror instead
of a single cascoded NMOS diode, the hold error at typical rose from 5 nA to 37 nA and grew with
the memory current (about -0.9 % of it), the shape of an uncancelled feedthrough.
At the opening, the memory gate moved by 2.4 to 2.6 mV and the follower output by 2.7 to 3.0 mV,
so the gate-source voltage of Mm fell by 0.3 to 0.5 mV, and that difference times the
transconductance of Mm gave the slope.
The residue node now carries the doubler's output cascodes, digit switches and replica switch, so
more of the channel charge of S1 leaves through the memory terminal and less reaches the memory
gate than with the stand-in load.
The capacitor on the outer node of S2 was raised from 15 fF so that S2 again splits its charge
like S1.
The hold error wants about 45 fF and the feedthrough row at 4 uA about 28 fF at typical and 34 fF
at ff_hot, where 1 fF moves the offset by about 4 nA, so 31 fF is used as a compromise.
It must be set again once the memory and the residue node are drawn.
