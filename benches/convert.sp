lansi one conversion of iin at the corner

.param iin=3.2u
.csparam current={iin}
.csparam half={vddd/2}

.include benches/harness.sp

* photodiode and test pin
ipd iin 0 {iin}
vitest itest 0 0.6

* test mode off
vtest test_in 0 {vddd}
vts2 ts2_in 0 {vddd}
vts1 ts1_in 0 {vddd}
vts0 ts0_in 0 {vddd}

.control
save v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 5u
echo "# iin_A code" > adc16.dat

* the first valid code follows the discarded conversion
meas tran tvalid when v(valid)=$&half rise=1
let tread = tvalid + 125n
meas tran b6 find v(code6) at=$&tread
meas tran b5 find v(code5) at=$&tread
meas tran b4 find v(code4) at=$&tread
meas tran b3 find v(code3) at=$&tread
meas tran b2 find v(code2) at=$&tread
meas tran b1 find v(code1) at=$&tread
meas tran b0 find v(code0) at=$&tread
let code = 64*(b6 gt half) + 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
echo "$&current $&code" >> adc16.dat
echo "code = $&code"
.endc

.end
