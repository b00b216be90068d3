lansi sixteen conversions from 0.2 to 7.8 uA at 500 kS/s

.csparam half={vddd/2}
.csparam vdda_volts={vdd}
.csparam vddd_volts={vddd}

.include circuits/lansi.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* macro
xdut vdda vddd 0 iin iref itest clk samp_a samp_b hold_a hold_b conv0 test_en dig_lo dig_hi lansi

* operating point: the bias loop and the doubler's amplifier well start near their working point, and
* the held gates, which have no DC path while both memories hold at time zero, start at one level
* inside their range that follows the supply (VDDA less 0.67 V; a fixed 0.6 V left no operating point
* at ss with 1.26 V); the first sample sets them
.nodeset v(iref)=0.45 v(xdut.vfb)=0.45 v(xdut.vfbc)=0.62 v(xdut.xbias.pb)=0.54 v(xdut.xbias.pc)=0.54 v(xdut.xbias.vpc)=0.26 v(xdut.xdoubler.well)={vdd}
.param gic={vdd-0.67}
.ic v(xdut.xmema.g)={gic} v(xdut.xmema.gr)={gic} v(xdut.xmemb.g)={gic} v(xdut.xmemb.gr)={gic}

* photodiode, reference source and test pin
* each current is set 1 us before its conversion samples it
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
+ 31845n 7.293333u 31855n 7.8u)
cpd iin 0 2p
rpd iin 0 100meg
iref 0 iref 4u
roref iref 0 100meg
coref iref 0 1p
vitest itest 0 0.6

* clock, reset, test and stage select through kit inverters
* Reset falls at 2 ns because Icarus takes a low level at time zero as its
* initial value, not as an edge, and rises at 230 ns after one clock edge.
vclk clk_n 0 pulse({vddd} 0 99.5n 1n 1n 124n 250n)
xclk clk clk_n vbench 0 sg13g2_inv_1
xcwclk clk 0 cparasitic c=10f
vrst rst_in 0 pwl(0 0 1.5n 0 2.5n {vddd} 229.5n {vddd} 230.5n 0)
xrst rst_n rst_in vbench 0 sg13g2_inv_1
vtest test_in 0 {vddd}
xtest test test_in vbench 0 sg13g2_inv_1
vts ts_in 0 {vddd}
xts2 ts2 ts_in vbench 0 sg13g2_inv_1
xts1 ts1 ts_in vbench 0 sg13g2_inv_1
xts0 ts0 ts_in vbench 0 sg13g2_inv_1

* controller in co-simulation
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/lansi_ctrl"]
ain [clk rst_n test ts2 ts1 ts0 dig_lo dig_hi] [d_clk d_rst_n d_test d_ts2 d_ts1 d_ts0 d_dig_lo d_dig_hi] to_logic
actl [d_clk d_rst_n d_test d_ts2 d_ts1 d_ts0 d_dig_lo d_dig_hi]
+ [d_samp_a d_samp_b d_hold_a d_hold_b d_conv0 d_test_en d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] ctl
aout [d_samp_a d_samp_b d_hold_a d_hold_b d_conv0 d_test_en d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [ctl_samp_a ctl_samp_b ctl_hold_a ctl_hold_b ctl_conv0 ctl_test_en code6 code5 code4 code3 code2 code1 code0 valid] to_analog

* controller output cells, on the macro's logic supply
xbsa1 samp_a_n ctl_samp_a vddd 0 sg13g2_inv_1
xbsa2 samp_a samp_a_n vddd 0 sg13g2_inv_1
xbsb1 samp_b_n ctl_samp_b vddd 0 sg13g2_inv_1
xbsb2 samp_b samp_b_n vddd 0 sg13g2_inv_1
xbha1 hold_a_n ctl_hold_a vddd 0 sg13g2_inv_1
xbha2 hold_a hold_a_n vddd 0 sg13g2_inv_1
xbhb1 hold_b_n ctl_hold_b vddd 0 sg13g2_inv_1
xbhb2 hold_b hold_b_n vddd 0 sg13g2_inv_1
xbc01 conv0_n ctl_conv0 vddd 0 sg13g2_inv_1
xbc02 conv0 conv0_n vddd 0 sg13g2_inv_1
xbte1 test_en_n ctl_test_en vddd 0 sg13g2_inv_1
xbte2 test_en test_en_n vddd 0 sg13g2_inv_1

.control
save v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) i(vddd)
tran 2n 35u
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

* supply power over the sixteen conversions
meas tran ivdda avg i(vdda) from=2.85u to=34.85u
meas tran ivddd avg i(vddd) from=2.85u to=34.85u
let power = -1e6 * (vdda_volts * ivdda + vddd_volts * ivddd)
echo "power_uw = $&power"
.endc

.end
