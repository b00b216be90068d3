lansi test pin in a freeze at stage 1, whole circuit

.param iin=1u
.csparam current={iin}
.csparam half={vddd/2}
.csparam halfa={vdd/2}

.include benches/harness.sp

* photodiode, lit 10 ns after the operating point
* At ff_hot with 4 uA in the pin at time zero, Newton's method found no operating point.
ipd iin 0 pwl(0 0 10n {iin})

* tester: pin held at 0.6 V through its source resistance
vtester tester 0 0.6
rtester tester itest 1k

* TEST high from the start with TSTAGE = 1, so the conversion after the discarded ones
* freezes in cycle 1 with memory A holding the input sample (near 5.1 us)
vtest test_in 0 0
vts2 ts2_in 0 {vddd}
vts1 ts1_in 0 {vddd}
vts0 ts0_in 0 0

* time-step marks 6 to 12 ns after each clock fall, where a sampling switch closes and no source
* corner restarts the step
vmark mark 0 pulse(0 1 231n 2n 2n 2n 250n)
rmark mark 0 1meg

.control
save v(test_en) v(xdut.smpa) i(vtester)
save @n.xdut.xmema.x42.nsg13_lv_pmos[ids] @n.xdut.xinput.xjs.nsg13_lv_nmos[ids]
* trtol 7 with a largest step of 5 ns moved ITEST and the held current by less than 0.6 nA against
* ngspice's trtol of 1 for XSPICE circuits, at tt and ff_hot, and saves 40 % of the run
set xtrtol=7
tran 2n 5.9u 0 5n

* memory A samples until its switch opens at the freeze, and holds from then on
* X42 is Mm of the extracted si_memory and xjs the lower device of the pin's J sink (the post script
* checks both).
meas tran tfreeze when v(test_en)=$&half rise=1
meas tran topen when v(xdut.smpa)=$&halfa fall=last
let ts0 = topen - 6n
let ts1 = topen - 0.5n
let th0 = tfreeze + 0.5u
let th1 = tfreeze + 0.75u
let toff1 = tfreeze - 0.3u
meas tran sampled avg @n.xdut.xmema.x42.nsg13_lv_pmos[ids] from=$&ts0 to=$&ts1
meas tran sink avg @n.xdut.xinput.xjs.nsg13_lv_nmos[ids] from=$&ts0 to=$&ts1
meas tran held avg @n.xdut.xmema.x42.nsg13_lv_pmos[ids] from=$&th0 to=$&th1
meas tran pin avg i(vtester) from=$&th0 to=$&th1
meas tran pin_off avg i(vtester) from=1u to=$&toff1
let itest = -pin
let itest_off = -pin_off
let freeze_us = 1e6 * tfreeze
echo "freeze_us = $&freeze_us"
echo "# iin_A sampled_A held_A itest_A itest_off_A sink_A" > testfreeze.dat
echo "$&current $&sampled $&held $&itest $&itest_off $&sink" >> testfreeze.dat
.endc

.end
