model fit: the stage transfer, the sampled noise and the hold transfer of the whole stage

.include @HEADER@
.include @NETLIST@

* dc levels of the controller outputs and the held-current source; the transient runs the pwl
* with the digit lines taken from the comparators
.param sadc={vddd} hadc=0 ihdc=6u dlo=0 dhi=0
.param rforce=1e15 gforce=0.6 grforce=0.6 acheld=0 rlink=1e12 rdigit=1 rforceb=1
.param gric={vdd-0.64}

* .noise needs the Sparse solver, and the whole run keeps one solver so that it keeps one mismatch draw
.options sparse

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 4u
rref iref 0 100meg
cref iref 0 2p

xbias vdda 0 iref vref vcp vfb vfbc ibp1 ibp2 ibn1 ibn2 bias
.nodeset v(iref)=0.45 v(vfb)=0.45 v(vfbc)=0.62 v(xbias.pb)=0.54 v(xbias.pc)=0.54 v(xbias.vpc)=0.26 v(xdoubler.well)={vdd}

* controller outputs in the order that lansi_ctrl sets them
vclk clks 0 dc {vddd} @CLK@
rclk clks clk 1k
vsa sas 0 dc {sadc} @SAMP_A@
rsa sas samp_a 1k
vha has 0 dc {hadc} @HOLD_A@
rha has hold_a 1k
vsb sbs 0 dc 0 @SAMP_B@
rsb sbs samp_b 1k
vhb hbs 0 dc 0 @HOLD_B@
rhb hbs hold_b 1k
rcv conv0 0 1k

xphases vdda vddd 0 clk samp_a samp_b hold_a hold_b conv0
+ smpa smpab hlda hldab jna jnab smpb smpbb hldb hldbb jnb jnbb ina inab repl replb lat latb phases

* both memories, each through current probes
xmema vdda 0 da hina resa vref vcp vfb vfbc smpa smpab hlda hldab jna jnab si_memory
vhina hina hin 0
vresa resa res 0
xmemb vdda 0 db hinb resb vref vcp vfb vfbc smpb smpbb hldb hldbb jnb jnbb si_memory
vhinb hinb hin 0
vresb resb res 0
.ic v(xmema.g)={gric} v(xmema.gr)={gric} v(xmemb.g)={gric} v(xmemb.gr)={gric}

* memory B's gates held at dc, where they would float and stop the operating point in some samples
rgfb xmemb.g gfb {rforceb}
vgfb gfb 0 {gric}
rgrb xmemb.gr grfb {rforceb}
vgrb grfb 0 {gric}

* held gates of memory A forced for the noise of a holding memory alone
rgf xmema.g gf {rforce}
vgf gf 0 {gforce}
rgr xmema.gr grf {rforce}
vgr grf 0 {grforce}

* held current into the doubler while neither memory holds
iheld vdda hin dc {ihdc} ac {acheld} @HELD@
rheld hin 0 100meg

* noise input on the residue node, and memory A's held current as a voltage
iprobe res 0 dc 0 ac 1
hprobe np 0 vhina 1

* stage; the comparators set the digits in the transient, the sources at dc
xdoubler vdda 0 hin res clo chi tcn tpc dig_lo dig_hi repl replb ibp1 ibn1 doubler
xcomplo vdda 0 clo lat latb qlo qlob comparator
xcomphi vdda 0 chi lat latb qhi qhib comparator
rlinklo qlo dig_lo {rlink}
rlinkhi qhi dig_hi {rlink}
vdlo dlos 0 {dlo*vdd}
rdlo dlos dig_lo {rdigit}
vdhi dhis 0 {dhi*vdd}
rdhi dhis dig_hi {rdigit}
xtest vdda 0 hin tcn tpc itest ten ibp2 testmirror
vten tens 0 0
rten tens ten 1k
vtpin tpin 0 0.6
rtpin tpin itest 1k

* wire loads as on the macro
xcw_hin hin 0 cparasitic c=15f
xcw_res res 0 cparasitic c=15f
xcw_da da 0 cparasitic c=5f
xcw_db db 0 cparasitic c=5f
xcw_vref vref 0 cparasitic c=10f
xcw_vcp vcp 0 cparasitic c=10f
xcw_lo dig_lo 0 cparasitic c=5f
xcw_hi dig_hi 0 cparasitic c=5f
xcw_test itest 0 cparasitic c=10f

.control
set wr_singlescale

* stage transfer, the memory sampling the residue node at dc, one sweep a digit
op
let vref_op = v(vref)
set vrefv = $&vref_op
* Each sweep starts in the middle of the memory range and runs down, then up, because a first point
* near the bottom of the range finds no operating point in some samples at ss_cold.
dc iheld @SWEEP_0_DOWN@
let sampled = i(vresa)
let lo_diff = v(xcomplo.inb) - v(clo)
let hi_diff = v(xcomphi.inb) - v(chi)
wrdata stage_0_down.dat sampled lo_diff hi_diff
dc iheld @SWEEP_0_UP@
let sampled = i(vresa)
let lo_diff = v(xcomplo.inb) - v(clo)
let hi_diff = v(xcomphi.inb) - v(chi)
wrdata stage_0_up.dat sampled lo_diff hi_diff
alterparam dlo=1
reset
dc iheld @SWEEP_1_DOWN@
let sampled = i(vresa)
wrdata stage_1_down.dat sampled
dc iheld @SWEEP_1_UP@
let sampled = i(vresa)
wrdata stage_1_up.dat sampled
alterparam dhi=1
reset
dc iheld @SWEEP_2_DOWN@
let sampled = i(vresa)
wrdata stage_2_down.dat sampled
dc iheld @SWEEP_2_UP@
let sampled = i(vresa)
wrdata stage_2_up.dat sampled

* sampled noise of memory A taking the residue at 8 uA
alterparam dlo=0
alterparam dhi=0
alterparam ihdc=6u
reset
op
let gate_op = v(xmema.g)
let ref_op = v(xmema.gr)
set gatev = $&gate_op
set refv = $&ref_op
noise v(xmema.g, xmema.gr) iprobe dec @NOISE_POINTS@ @NOISE_START@ @NOISE_STOP@
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let density = onoise_spectrum
wrdata noise_sample.dat density gain
setplot const

* noise of memory A's held current, its gates forced to the sampled levels
alterparam rforce=1
alterparam gforce=$gatev
alterparam grforce=$refv
alterparam sadc=0
alterparam hadc=@VDDD@
alterparam ihdc=0
alterparam acheld=1
reset
op
let held_op = i(vhina)
echo "noise_held_current $&held_op" > noise_hold_op.dat
noise v(np) iheld dec @NOISE_POINTS@ @NOISE_START@ @NOISE_STOP@
setplot previous
let density = onoise_spectrum
wrdata noise_hold.dat density
setplot const

* hold transfer on the stage: memory A takes a current through the doubler, memory B the residue
alterparam rforce=1e15
alterparam rforceb=1e15
alterparam acheld=0
alterparam sadc=0
alterparam hadc=0
alterparam rlink=1
alterparam rdigit=1e12
alterparam gric=$vrefv
reset
tran @STEP@ @STOP@ 0 @LARGEST@
shell rm -f stage.dat
echo "# held_a digit_lo digit_hi sampled_b held_b" > stage.dat
let k = 0
while k < @POINTS@
  let tha = @FIRST_HOLD_A@ + k * @PERIOD@
  let tdg = @FIRST_DIGIT@ + k * @PERIOD@
  let thb = @FIRST_HOLD_B@ + k * @PERIOD@
  meas tran ha find i(vhina) at=$&tha
  meas tran lo find v(dig_lo) at=$&tdg
  meas tran hi find v(dig_hi) at=$&tdg
  meas tran sb find i(vresb) at=$&tha
  meas tran hb find i(vhinb) at=$&thb
  echo "$&ha $&lo $&hi $&sb $&hb" >> stage.dat
  let k = k + 1
end
.endc

.end
