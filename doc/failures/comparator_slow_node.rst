Comparator decisions lag the static threshold
=============================================

The static thresholds fell within 0.3 uA of 3 uA and 5 uA at every corner, but at typical and
ff_hot a held x of 5.5 uA was still read below the upper threshold when the latch fired, which is
0.5 uA beyond the static point. In the whole circuit at typical (convert, 3.2 uA) a held x of
6.35 uA was read below 5 uA, the error passed the 1 uA that the redundancy tolerates, and the
conversion ran off the end of the range (code 47 against 51).

The comparison node started near a rail from the previous cycle and slewed to the inverter's trip point
with only the difference current (0.25 uA for 0.5 uA of x) on tens of femtofarads. At the rails the
copy and threshold sources also left saturation and kicked the shared gate lines.

Fixed by two diode-connected devices across the input inverter. They hold the comparison node within
tens of millivolts of the trip point, the inverter's output carries the decision into the latch, and
both sources stay saturated. The stage bench then read all six dynamic digits right at tt, ss_cold and
ff_hot (thresholds 3.07 and 5.08 uA at tt), and the convert bench at typical gave code 50.
