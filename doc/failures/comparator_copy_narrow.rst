Quarter-scale comparator copies were weak
=========================================

The first comparator thresholds came out near 3.9 uA and 6.0 uA instead of 3 uA and 5 uA.

The quarter-scale copies used devices of half the unit width (1 um), and narrow-width effects made
them conduct well under half a unit's current.

The copies are now whole units carrying half the held current, with threshold currents of 4.5 uA
and 5.5 uA. Their widths are set so that the thresholds fall on 3 uA and 5 uA at typical.
