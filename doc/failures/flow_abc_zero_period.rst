Synthesis mapped for a zero clock period
========================================

OpenROAD-flow-scripts takes the clock period for ABC from the first `-period` argument in the SDC, with
a regular expression. The first constraints of the controller gave the period as a Tcl variable, so the
flow read 0 and ran ABC with `-D 0`, which maps for the shortest delay regardless of area. The SDC now
gives the period as a number (250.0), and ABC maps for 250 ns.
