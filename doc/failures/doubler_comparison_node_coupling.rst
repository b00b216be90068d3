Comparison nodes coupled into the held current
==============================================

After a step from 2 to 14 uA the held current was still 60 nA to 80 nA off at 120 ns, although HIN
itself had settled.

The comparator inputs swing from rail to rail over about 100 ns. Their threshold sources shared the
PMOS gate line and the PMOS cascode line with the shift current, which moved by 80 mV and changed
the current that enters HIN.

The thresholds now have a gate line of their own, fed from IBN, and no cascode. The remaining
coupling leaves under 3 nA.
