model fit: the input path, the stage transfer, the sampled noise and the hold transfers of both memories

.include @HEADER@
.include @NETLIST@

* dc levels of the controller outputs and the held-current source; the transient runs the pwl
* with the digit lines taken from the comparators
.param clkdc={vddd} sadc={vddd} hadc=0 sbdc=0 hbdc=0 cdc=0 ipdc=0
.param ihdc=6u rheld=100meg
.param rforce=1e15 rforceb=1 rlink=1e12 rdigit=1
.param gric={vdd-0.64} gicb={vdd-0.64} gicrb={vdd-0.64}

* .noise needs the Sparse solver, and the whole run keeps one solver so that it keeps one mismatch draw
.options sparse

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 4u
rref iref 0 100meg
cref iref 0 2p

xbias vdda 0 iref vref vcp vfb vfbc ibp1 ibp2 ibn1 ibn2 bias
.nodeset v(iref)=0.45 v(vref)={vdd-0.6} v(vfb)=0.45 v(vfbc)=0.62 v(xbias.pb)=0.54 v(xbias.pc)=0.54 v(xbias.vpc)=0.26 v(xdoubler.well)={vdd}

* controller outputs in the order that lansi_ctrl sets them
vclk clks 0 dc {clkdc} @CLK@
rclk clks clk 1k
vsa sas 0 dc {sadc} @SAMP_A@
rsa sas samp_a 1k
vha has 0 dc {hadc} @HOLD_A@
rha has hold_a 1k
vsb sbs 0 dc {sbdc} @SAMP_B@
rsb sbs samp_b 1k
vhb hbs 0 dc {hbdc} @HOLD_B@
rhb hbs hold_b 1k
vcv cvs 0 dc {cdc} @CONV0@
rcv cvs conv0 1k

xphases vdda vddd 0 clk samp_a samp_b hold_a hold_b conv0
+ smpa smpab hlda hldab jna jnab smpb smpbb hldb hldbb jnb jnbb ina inab repl replb lat latb phases

* both memories, each through current probes, memory A also at its input terminal
xmema vdda 0 dam hina resa vref vcp vfb vfbc smpa smpab hlda hldab jna jnab si_memory
vda dam da 0
vhina hina hin 0
vresa resa res 0
xmemb vdda 0 db hinb resb vref vcp vfb vfbc smpb smpbb hldb hldbb jnb jnbb si_memory
vhinb hinb hin 0
vresb resb res 0
.ic v(xmema.g)={gric} v(xmema.gr)={gric} v(xmemb.g)={gicb} v(xmemb.gr)={gicrb}

* input steering with the standing-current sink, and the photodiode on the pin
xinput vdda 0 iin da vfb vfbc ina inab si_input
cpd iin 0 2p
rpd iin 0 100meg
ipd iin 0 dc {ipdc} @PIN@

* memory B's gates held at dc, where they would float and stop the operating point in some samples
rgfb xmemb.g gfb {rforceb}
vgfb gfb 0 {gric}
rgrb xmemb.gr grfb {rforceb}
vgrb grfb 0 {gric}

* held gates of memory A forced for the noise of a holding memory alone
rgf xmema.g gf {rforce}
vgf gf 0 0.6
rgr xmema.gr grf {rforce}
vgr grf 0 0.6

* held current into the doubler for the dc sweeps and the noise; the probe takes out what its
* resistor carries
iheld vdda hs dc {ihdc} ac 0
rheld hs 0 {rheld}
vhs hs hin 0

* noise input on the residue node, and memory A's held current as a voltage
iprobe res 0 dc 0 ac 1
hprobe np 0 vhina 1

* stage; the comparators set the digits in the transient, the sources at dc
xdoubler vdda 0 hin res clo chi tcn tpc dig_lo dig_hi repl replb ibp1 ibn1 doubler
xcomplo vdda 0 clo lat latb qlo qlob comparator
xcomphi vdda 0 chi lat latb qhi qhib comparator
rlinklo qlo dig_lo {rlink}
rlinkhi qhi dig_hi {rlink}
vdlo dlos 0 0
rdlo dlos dig_lo {rdigit}
vdhi dhis 0 0
rdhi dhis dig_hi {rdigit}
xtest vdda 0 hin tpc itest ten ibp2 testmirror
vten tens 0 0
rten tens ten 1k
vtpin tpin 0 0.6
rtpin tpin itest 1k

* wire loads as on the macro
xcw_hin hin 0 cparasitic c=15f
xcw_res res 0 cparasitic c=15f
xcw_da da 0 cparasitic c=5f
xcw_db db 0 cparasitic c=5f
xcw_iin iin 0 cparasitic c=10f
xcw_vref vref 0 cparasitic c=10f
xcw_vcp vcp 0 cparasitic c=10f
xcw_lo dig_lo 0 cparasitic c=5f
xcw_hi dig_hi 0 cparasitic c=5f
xcw_test itest 0 cparasitic c=10f

.control
set wr_singlescale

* The dc analyses change sources and resistors with alter, because a reset reloads the whole deck.

* standing current of the pin's sink: memory A takes the pin at dc with no photodiode current
alter vcv dc = @VDDD@
op
let standing = i(vda) - v(iin) / 100meg
echo "standing $&standing" > standing.dat
let level = v(vref)
set vrefv = $&level
let level = v(vdda)
set vddav = $&level

* stage transfer, memory A sampling the residue node at dc, one sweep a digit
* Each sweep starts in the middle of the memory range and runs down, then up, because a first point
* near the bottom of the range finds no operating point in some samples at ss_cold. The rising half
* of the digit-0 sweep takes fine steps, because both comparators decide there.
alter vcv dc = 0
dc iheld @SWEEP_0_DOWN@
let held = i(vhs)
let sampled = i(vresa)
wrdata stage_0_down.dat held sampled
dc iheld @SWEEP_0_UP@
let held = i(vhs)
let sampled = i(vresa)
let lo_diff = v(xcomplo.inb) - v(clo)
let hi_diff = v(xcomphi.inb) - v(chi)
wrdata stage_0_up.dat held sampled lo_diff hi_diff

alter vdlo dc = $vddav
dc iheld @SWEEP_1_DOWN@
let held = i(vhs)
let sampled = i(vresa)
wrdata stage_1_down.dat held sampled
dc iheld @SWEEP_1_UP@
let held = i(vhs)
let sampled = i(vresa)
wrdata stage_1_up.dat held sampled

* gate levels at which memory B holds in the first cycle of the transient, from memory B taking
* the residue with the digit 1 while memory A's gates are held
alter vsa dc = 0
alter vsb dc = @VDDD@
alter rgf = 1
alter rgr = 1
alter rgfb = 1e15
alter rgrb = 1e15
alter iheld dc = @LEAD_HELD@
op
let level = v(xmemb.g)
set leadg = $&level
let level = v(xmemb.gr)
set leadr = $&level
alter vsa dc = @VDDD@
alter vsb dc = 0
alter rgf = 1e15
alter rgr = 1e15
alter rgfb = 1
alter rgrb = 1

alter vdhi dc = $vddav
dc iheld @SWEEP_2_DOWN@
let held = i(vhs)
let sampled = i(vresa)
wrdata stage_2_down.dat held sampled
dc iheld @SWEEP_2_UP@
let held = i(vhs)
let sampled = i(vresa)
wrdata stage_2_up.dat held sampled

* sampled noise of memory A taking the residue at 8 uA
alter vdlo dc = 0
alter vdhi dc = 0
alter iheld dc = 6u
op
let level = v(xmema.g)
set gatev = $&level
let level = v(xmema.gr)
set refv = $&level
noise v(xmema.g, xmema.gr) iprobe dec @NOISE_POINTS@ @NOISE_START@ @NOISE_STOP@
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let density = onoise_spectrum
wrdata noise_sample.dat density gain
setplot const

* noise of memory A's held current, its gates forced to the sampled levels
alter rgf = 1
alter rgr = 1
alter vgf dc = $gatev
alter vgr dc = $refv
alter vsa dc = 0
alter vha dc = @VDDD@
alter iheld dc = 0
alter iheld acmag = 1
op
let held_op = i(vhina)
echo "noise_held_current $&held_op" > noise_hold_op.dat
noise v(np) iheld dec @NOISE_POINTS@ @NOISE_START@ @NOISE_STOP@
setplot previous
let density = onoise_spectrum
wrdata noise_hold.dat density
setplot const

* The memories alternate as in a conversion. The run starts just before a clock fall, with memory B
* holding from the gate levels found above and memory A about to take the residue; memory A then
* takes the pin in every other cycle. The sources start at the levels of their waves, because the
* operating point takes each source's dc value.
* Each pin current is set just after the cycle 0 before its own, 490 ns before memory A opens on it.
* The pin's 2 pF settles through the replica with a time constant of 40 to 50 ns at tt, ss_cold and
* ff_hot, so that is about ten time constants.
alterparam rforce=1e15
alterparam rforceb=1e15
alterparam ihdc=0
alterparam rheld=1e15
alterparam rlink=1
alterparam rdigit=1e12
alterparam gric=$vrefv
alterparam gicb=$leadg
alterparam gicrb=$leadr
alterparam clkdc=@CLK_START@
alterparam sadc=@SAMP_A_START@
alterparam hadc=@HOLD_A_START@
alterparam sbdc=@SAMP_B_START@
alterparam hbdc=@HOLD_B_START@
alterparam cdc=@CONV0_START@
alterparam ipdc=@PIN_START@
reset
save vda#branch vhina#branch vhinb#branch vresa#branch vresb#branch dig_lo dig_hi iin
tran @STEP@ @STOP@ 0 @LARGEST@
set wr_vecnames
wrdata cycles.dat i(vda) i(vhina) i(vhinb) i(vresa) i(vresb) v(dig_lo) v(dig_hi) v(iin)
.endc

.end
