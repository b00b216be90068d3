lansi sixteen conversions from 0.2 to 7.8 uA at 500 kS/s

.csparam half={vddd/2}
.csparam halfa={vdd/2}
.csparam vdda_volts={vdd}
.csparam vddd_volts={vddd}

.include benches/harness.sp

* photodiode and test pin
* each current is set 1 us before its conversion samples it, and two more conversions at 0 and 8 uA
* follow the sixteen for memory A's hold error at the ends of the range
ipd iin 0 pwl(0 0.2u
+ 3845n 0.2u 3855n 0.7066667u
+ 5845n 0.7066667u 5855n 1.213333u
+ 7845n 1.213333u 7855n 1.72u
+ 9845n 1.72u 9855n 2.226667u
+ 11845n 2.226667u 11855n 2.733333u
+ 13845n 2.733333u 13855n 3.24u
+ 15845n 3.24u 15855n 3.746667u
+ 17845n 3.746667u 17855n 4.253333u
+ 19845n 4.253333u 19855n 4.76u
+ 21845n 4.76u 21855n 5.266667u
+ 23845n 5.266667u 23855n 5.773333u
+ 25845n 5.773333u 25855n 6.28u
+ 27845n 6.28u 27855n 6.786667u
+ 29845n 6.786667u 29855n 7.293333u
+ 31845n 7.293333u 31855n 7.8u
+ 33845n 7.8u 33855n 0
+ 35845n 0 35855n 8u)
vitest itest 0 0.6

* test mode off
vtest test_in 0 {vddd}
vts2 ts2_in 0 {vddd}
vts1 ts1_in 0 {vddd}
vts0 ts0_in 0 {vddd}

* time-step marks 6 to 12 ns after each clock fall
* A sampling switch closes there, 10 ns after the fall. Every other edge follows a corner of the clock,
* which restarts ngspice's step small. Without these corners the solver at trtol 7 can stride into the
* sampling edge with a 2 ns step and then stop on a time step too small.
vmark mark 0 pulse(0 1 231n 2n 2n 2n 250n)
rmark mark 0 1meg

.control
save v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) i(vddd)
save v(xdut.smpa) @n.xdut.xmema.x42.nsg13_lv_pmos[ids]
* ngspice lowers trtol from 7 to 1 in a circuit with XSPICE devices, which nearly doubles the time points.
* At tt and ss_cold trtol 7 with a largest step of 5 ns kept every code of a run at reltol 2e-5 when it was set. At
* ff_hot (85 C) any trtol above 1 moved memory B's cycle-1 residue by up to 15 nA (8.8 nA, 0.14 LSB,
* referred to the input) and one code, so above 27 C the deck keeps trtol 1 and the default largest step
* (note "Convergence and run time of the adc16 bench").
if $temp > 27
  set xtrtol=1
  tran 2n 37.4u
else
  set xtrtol=7
  tran 2n 37.4u 0 5n
end
echo "# iin_A code" > adc16.dat

* conversion n samples at 2.85 us + n * 2 us and is valid 2 us later
let n = 0
while n < 16
  let edge = n + 1
  meas tran tvalid when v(valid)=$&half rise=$&edge
  let tread = tvalid + 125n
  meas tran b6 find v(code6) at=$&tread
  meas tran b5 find v(code5) at=$&tread
  meas tran b4 find v(code4) at=$&tread
  meas tran b3 find v(code3) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b0 find v(code0) at=$&tread
  let code = 64*(b6 gt half) + 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let current = 0.2u + n * 7.6u / 15
  echo "$&current $&code" >> adc16.dat
  let n = n + 1
end

* memory A's hold error in each conversion: its current over the last 5.5 ns before its switch opens at
* the end of cycle 0, and over the last 5.5 ns of cycle 1, where memory B takes the residue
* X42 is Mm of the extracted si_memory (the post script checks its nets).
echo "# iin_A sampled_A held_A" > adc16_hold.dat
let n = 0
while n < 18
  let tlate = 2.82u + n * 2u
  meas tran topen when v(xdut.smpa)=$&halfa fall=1 td=$&tlate
  let ts0 = topen - 6n
  let ts1 = topen - 0.5n
  let th0 = topen + 244n
  let th1 = topen + 249.5n
  meas tran sampled avg @n.xdut.xmema.x42.nsg13_lv_pmos[ids] from=$&ts0 to=$&ts1
  meas tran held avg @n.xdut.xmema.x42.nsg13_lv_pmos[ids] from=$&th0 to=$&th1
  let current = 0.2u + n * 7.6u / 15
  if n = 16
    let current = 0
  end
  if n = 17
    let current = 8u
  end
  echo "$&current $&sampled $&held" >> adc16_hold.dat
  let n = n + 1
end

* supply power over the sixteen conversions
meas tran ivdda avg i(vdda) from=2.85u to=34.85u
meas tran ivddd avg i(vddd) from=2.85u to=34.85u
let power = -1e6 * (vdda_volts * ivdda + vddd_volts * ivddd)
echo "power_uw = $&power"
.endc

.end
