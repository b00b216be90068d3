lansi test mode: ITEST read by a tester after a freeze at stage 1

.param iin=4u
.csparam current={iin}
.csparam half={vddd/2}

.include circuits/lansi.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* macro
xdut vdda vddd 0 iin iref itest clk samp_a samp_b hold_a hold_b conv0 test_en dig_lo dig_hi lansi

* photodiode and reference source
ipd iin 0 {iin}
cpd iin 0 2p
rpd iin 0 100meg
iref 0 iref 4u
roref iref 0 100meg
coref iref 0 1p

* tester: pin held at 0.6 V through its source resistance
vtester tester 0 0.6
rtester tester itest 1k

* bootstrap capacitors start empty
* A plate pair drained in a long freeze or reset must be recharged by the discarded
* conversion before the test conversion samples, so the run starts from that state.
* Only the top plates are set. The bottom plates sit at VSS while the switches are
* open, and setting both stops the operating point at ss_cold.
.ic v(xdut.xmema.ta)=0 v(xdut.xmema.tb)=0 v(xdut.xmemb.ta)=0 v(xdut.xmemb.tb)=0

* clock, reset, test and stage select through kit inverters
* Reset falls at 2 ns because Icarus takes a low level at time zero as its
* initial value, not as an edge, and rises at 230 ns after one clock edge.
* TEST rises during the first conversion, so the freeze comes near 5.1 us.
vclk clk_n 0 pulse({vddd} 0 99.5n 1n 1n 124n 250n)
xclk clk clk_n vbench 0 sg13g2_inv_1
xcwclk clk 0 cparasitic c=10f
vrst rst_in 0 pwl(0 0 1.5n 0 2.5n {vddd} 229.5n {vddd} 230.5n 0)
xrst rst_n rst_in vbench 0 sg13g2_inv_1
vtest test_in 0 pwl(0 {vddd} 399.5n {vddd} 400.5n 0)
xtest test test_in vbench 0 sg13g2_inv_1
vts ts_in 0 {vddd}
vts0 ts0_in 0 0
xts2 ts2 ts_in vbench 0 sg13g2_inv_1
xts1 ts1 ts_in vbench 0 sg13g2_inv_1
xts0 ts0 ts0_in vbench 0 sg13g2_inv_1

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
save v(test_en) v(conv0) i(vtester) v(xdut.xmema.g) v(xdut.xmema.ta) v(xdut.xmema.ba) v(xdut.xmema.tb) v(xdut.xmema.bb)
save @n.xdut.xmema.xmc.nsg13_lv_pmos[ids]
tran 2n 25.4u

* memory A's plates at the start and when the test conversion samples the input
meas tran tfreeze when v(test_en)=$&half rise=1
let tsample = tfreeze - 130n
let plate_s1 = v(xdut.xmema.ta) - v(xdut.xmema.ba)
let plate_s2 = v(xdut.xmema.tb) - v(xdut.xmema.bb)
meas tran boot_start find plate_s1 at=0
meas tran boot_s1 find plate_s1 at=$&tsample
meas tran boot_s2 find plate_s2 at=$&tsample

* readings, each averaged over one clock period
* ITEST is the current that the tester sources into the pin, -i(vtester).
echo "# time_after_freeze_s i_test_A i_held_A" > testmode.dat
let offsets = vector(7)
let offsets[0] = 0.5u
let offsets[1] = 1u
let offsets[2] = 2u
let offsets[3] = 5u
let offsets[4] = 10u
let offsets[5] = 15u
let offsets[6] = 20u
let worst = 0
let worst_held = 0
let n = 0
while n < 7
  let offset = offsets[n]
  let tstart = tfreeze + offset - 250n
  let tend = tfreeze + offset
  meas tran pin avg i(vtester) from=$&tstart to=$&tend
  meas tran memory avg @n.xdut.xmema.xmc.nsg13_lv_pmos[ids] from=$&tstart to=$&tend
  let i_test = -pin
  let i_held = memory - 4u
  let error = 100 * abs(i_test - current) / current
  let error_held = 100 * abs(i_test - i_held) / i_held
  if error > worst
    let worst = error
  end
  if error_held > worst_held
    let worst_held = error_held
  end
  if n eq 0
    let first = i_test
    let held_first = i_held
  end
  echo "$&offset $&i_test $&i_held" >> testmode.dat
  let n = n + 1
end

let droop = 1e9 * (i_test - first) * 100u / (offsets[6] - offsets[0])
let held_droop = 1e9 * (i_held - held_first) * 100u / (offsets[6] - offsets[0])
let itest_ua = 1e6 * i_test
let held_ua = 1e6 * i_held
let freeze_us = 1e6 * tfreeze
echo "error_pct = $&worst_held"
echo "iin_error_pct = $&worst"
echo "droop_na_per_100us = $&droop"
echo "held_droop_na_per_100us = $&held_droop"
echo "itest_ua = $&itest_ua"
echo "held_ua = $&held_ua"
echo "freeze_us = $&freeze_us"
echo "boot_start_v = $&boot_start"
echo "boot_s1_v = $&boot_s1"
echo "boot_s2_v = $&boot_s2"
.endc

.end
