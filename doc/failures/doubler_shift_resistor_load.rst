Cascode-gate shift network loaded HIN
=====================================

With cascodes of 16 um by 2 um on the shifted gate line and a 50 kohm shift resistor, the held
current was still 500 nA to 800 nA off 120 ns after a step.

The shift resistor joins HIN to a gate line of about 2 pF, so every step of HIN drove a current
through the resistor into HIN with a time constant near 100 ns.

The cascodes are now 8 um by 0.5 um and the resistor 25 kohm with 2 uA, which leaves under 3 nA at
every corner. The shorter cascodes lower the output resistance of the doubler.
