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
* While no memory drives HIN at time zero, the residue node sits near VDDA, and the output-side
* regulator of the doubler is started at its working levels (as found at ss, 1.14 V, -40 C); without
* them Newton's method found no operating point at ss with 1.26 V and -40 C.
.nodeset v(xdut.xdoubler.tco)=0.66 v(xdut.xdoubler.ao)=0.33 v(xdut.xdoubler.bd)=0.42 v(xdut.xdoubler.bt)={vdd-0.28}
.param gic={vdd-0.67}
.ic v(xdut.xmema.g)={gic} v(xdut.xmema.gr)={gic} v(xdut.xmemb.g)={gic} v(xdut.xmemb.gr)={gic}

* photodiode, whose current each bench sets, and reference source
cpd iin 0 2p
rpd iin 0 100meg
iref 0 iref 4u
roref iref 0 100meg
coref iref 0 1p

* clock and reset through kit inverters
* Reset falls at 2 ns because Icarus takes a low level at time zero as its
* initial value, not as an edge, and rises at 230 ns after one clock edge.
vclk clk_n 0 pulse({vddd} 0 99.5n 1n 1n 124n 250n)
xclk clk clk_n vbench 0 sg13g2_inv_1
xcwclk clk 0 cparasitic c=10f
vrst rst_in 0 pwl(0 0 1.5n 0 2.5n {vddd} 229.5n {vddd} 230.5n 0)
xrst rst_n rst_in vbench 0 sg13g2_inv_1

* test and stage select through kit inverters, from the bench's levels on test_in and ts2_in to ts0_in
xtest test test_in vbench 0 sg13g2_inv_1
xts2 ts2 ts2_in vbench 0 sg13g2_inv_1
xts1 ts1 ts1_in vbench 0 sg13g2_inv_1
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
