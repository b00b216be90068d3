Systematic offset of the output regulator
=========================================

With one amplifier holding the output drains at the input drain voltage, the output drains still sat
6 mV to 11 mV below the input drains, which put a gain error of about 0.3 % into the doubler.

The amplifier's output (the output cascode gate, 0.45 V to 0.65 V) is far from the voltage of its own
diode load (0.27 V), and the output side of its PMOS pair works close to the linear region, so its
offset is large and moves with the held current.

Both cascode lines now come from two identical amplifiers that hold the input drains and the output
drains at one reference of about 0.3 V. Both amplifier outputs sit at the same voltage, because both
cascodes carry the same current density from the same source voltage, so their offsets cancel to
about 0.5 mV. The reference is a 2 uA copy of IBP in an rppd resistor, because the gate-source voltage
of an NMOS diode moved from 0.17 V (ff_hot) to 0.41 V (ss_cold) and left either the main devices or the
residue node without headroom.
