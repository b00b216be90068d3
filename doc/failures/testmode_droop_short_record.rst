Test-mode droop taken from a 20 us record
=========================================

The test-mode bench read ITEST for 20 us after the freeze and scaled the least-squares slope of its
readings to 100 us. At tt and 7 uA that gave a droop of +14.0 nA per 100 us. Read for 100 us, the same
case rises by about 4 nA in its first 10 us and then falls at a steady rate, ending 10.3 nA below its
first reading. At ss_cold and 4 uA the short record gave +5.2 nA against +2.6 nA over 100 us. Both
records come from signoff sim benches/make.toml testmode on 2026-12-24, with si_memory extracted.

The held current settles during the first 10 to 20 us of the freeze. In the same time VREF and VCP,
which the running conversion loads through their filters, return to their DC levels (VREF rises by
42 mV at tt in a copy of the run with those nodes saved). A 20 us record therefore shows mostly this
settling and not the droop.

The bench now reads ITEST for 100 us after the freeze, and the droop is the change from the first to the
last reading.
