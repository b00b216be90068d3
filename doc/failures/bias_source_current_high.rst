Bias source currents 12 % high
==============================

The bias cell sourced 4.47 uA instead of 4 uA from IBN1 and IBN2 at every corner, which moved the
doubler's cascode bias and the comparator thresholds that it copies by the same 12 %.
The PMOS diode of the bias cell is fed by a plain NMOS sink whose drain sits at the diode voltage
(0.43 to 0.66 V), while the reference sink that sets its gate runs with a cascoded drain near
0.1 V.
The short-channel sink therefore carried more than the reference current, and the uncascoded
PMOS outputs added their own error.
That loop stays uncascoded because it makes the sink cascode bias and must not have a zero-current
state.
IBN1 and IBN2 now come from a second PMOS diode fed by a cascoded copy of the reference sink, with
cascoded outputs whose gate is set by a weak PMOS diode.
Both outputs source 4.01 uA at typical, 3.99 uA at ss_cold and 4.04 uA at ff_hot into an NMOS
diode of the doubler's size.
