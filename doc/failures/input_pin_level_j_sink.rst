Standing-current sink starved by the low pin
============================================

With the cascoded common-gate pair between the pin and memory A, the pin first sat near 0.24 V at
3.2 uA. The cascoded J sink on the pin then had only about 0.05 V across its cascode, so J fell short
of the standing current that the doubler returns, and the convert testbench (schematic, tt) gave code 45
for 3.2 uA instead of 51.

The resistor under the common-gate bias copy was raised from 60 kohm to 100 kohm, which lifts the pin
to about 0.4 V at 4 uA. The convert testbench then gave code 50 at tt and ss_cold and 49 at ff_hot
(signoff sim of convert at each corner, schematic). An uncascoded J sink at the low pin gave 50 at tt but
44 at ff_hot and no operating point at ss_cold, so the cascode was kept.
