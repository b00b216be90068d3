Switched digit sources disturbed the reference line
===================================================

When the digit sources were turned off by opening a series switch, the residue was 105 nA to 133 nA
off 115 ns after the digit changed.

An opened source collapsed to zero drain-source voltage, and turning it on again drew charge from
the shared PMOS gate line, which also sets the standing source and the shift current that enters HIN.

Each digit source now runs all the time and is steered either to the residue node or to VSS, which
costs up to 8 uA and leaves 0.3 nA at typical.
