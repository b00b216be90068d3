hold error of one cancelled memory over the input range

.param jstand=4u step=1u idle=4u base=0 droop=0
.param period=500n

* floating bootstrap plates stop the operating point at ss_cold without a shunt to ground
.option rshunt=1e12

* supplies and reference current
vdda vdda 0 {vdd-droop}
vddd vddd 0 {vddd}
iref vdda iref 4u
rref iref 0 100meg
cref iref 0 2p

xbias vdda 0 iref vref vcp vfb vfbc ibp1 ibp2 ibn1 ibn2 bias

* start the bias loop near its working point, without it the solver stalls on iref at ss_cold and in
* some mismatch samples
.nodeset v(iref)=0.45 v(vref)={vdd-0.6} v(vfb)=0.45 v(vfbc)=0.62 v(xbias.pb)=0.54 v(xbias.pc)=0.54 v(xbias.vpc)=0.26 v(xdoubler.well)={vdd}

* controller outputs, one sample and one hold a step
vclk clks 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clks clk 1k
* The bootstrap plates float in the operating point while a switch is on, so the memory starts
* holding with both held gates set, and a first sample from 3 ns to 20 ns gives the follower its state.
* Both held gates start at one level that follows the supply, VDDA less 0.64 V (0.50 V at ss_cold,
* 0.62 V at 1.26 V); fixed starting levels left no operating point at one corner or another.
.param gric={vdd-0.64}
.ic v(xmem.g)={gric} v(xmem.gr)={gric}
vsa sas sai pulse(0 {vddd} 125n 1n 1n 124n {period})
vsi sai 0 pwl(0 0 2n 0 3n {vddd} 20n {vddd} 21n 0)
rsa sas samp_a 1k
vha has hai pulse(0 {vddd} 250n 1n 1n 249n {period})
vhi hai 0 pwl(0 {vddd} 1n {vddd} 1.5n 0)
rha has hold_a 1k
rsb samp_b 0 1k
rhb hold_b 0 1k
rcv conv0 0 1k

xphases vdda vddd 0 clk samp_a samp_b hold_a hold_b conv0
+ smpa smpab hlda hldab jna jnab smpb smpbb hldb hldbb jnb jnbb ina inab repl replb lat latb phases

xmem vdda 0 d hinm resm vref vcp vfb vfbc smpa smpab hlda hldab jna jnab si_memory

* input sink, on only while the memory samples; it carries j plus the stepped signal plus the
* current that the doubler sources into the residue node while its input is idle, which the first
* run of the control block measures at the corner
iin vdda ind pwl(0 0 125n 0 126n {jstand+idle+base+0*step} 260n {jstand+idle+base+0*step} 261n 0
+ 625n 0 626n {jstand+idle+base+0*step} 760n {jstand+idle+base+0*step} 761n 0
+ 1125n 0 1126n {jstand+idle+base+1*step} 1260n {jstand+idle+base+1*step} 1261n 0
+ 1625n 0 1626n {jstand+idle+base+2*step} 1760n {jstand+idle+base+2*step} 1761n 0
+ 2125n 0 2126n {jstand+idle+base+3*step} 2260n {jstand+idle+base+3*step} 2261n 0
+ 2625n 0 2626n {jstand+idle+base+4*step} 2760n {jstand+idle+base+4*step} 2761n 0
+ 3125n 0 3126n {jstand+idle+base+5*step} 3260n {jstand+idle+base+5*step} 3261n 0
+ 3625n 0 3626n {jstand+idle+base+6*step} 3760n {jstand+idle+base+6*step} 3761n 0
+ 4125n 0 4126n {jstand+idle+base+7*step} 4260n {jstand+idle+base+7*step} 4261n 0
+ 4625n 0 4626n {jstand+idle+base+8*step} 4760n {jstand+idle+base+8*step} 4761n 0)
rin ind 0 100meg
xidc ind vnc ini 0 sg13_lv_nmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xid ini ind 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xio ino ind 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xioc res vnc ino 0 sg13_lv_nmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xnb vnc vnc 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
rnb ibn2 vnc 1

* the memory reaches the stage through current probes
vres resm res 0
vhin hinm hin 0

* stage load: doubler, both comparators and the idle test mirror
xdoubler vdda 0 hin res clo chi tcn tpc diglo dighi repl replb ibp1 ibn1 doubler
xcomplo vdda 0 clo lat latb diglo diglob comparator
xcomphi vdda 0 chi lat latb dighi dighib comparator
xtest vdda 0 hin tpc itest ten ibp2 testmirror
vten tens 0 0
rten tens ten 1k
vtpin tpin 0 0.6
rtpin tpin itest 1k
xcw_hin hin 0 cparasitic c=15f
xcw_res res 0 cparasitic c=15f
xcw_d d 0 cparasitic c=5f
xcw_lo diglo 0 cparasitic c=5f
xcw_hi dighi 0 cparasitic c=5f

* threshold references for the saturation margins
ivtm vtm 0 1u
xvtm vtm vtm vdda vdda sg13_lv_pmos w=3u l=0.3u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
ivtc vtc 0 4u
xvtc vtc vtc vdda vdda sg13_lv_pmos w=16u l=0.4u ng=4 as=2.4p ad=2.4p ps=18.4u pd=18.4u

.save v(vref) i(vres) i(vhin) v(d) v(hin) v(res) v(xmem.vs) v(xmem.g) v(xmem.x) v(xmem.gr) v(xmem.ga) v(xmem.gb) v(vtm) v(vtc) v(vcp) v(vdda)

* time-step marks
* Steps of up to 2 ns need a restart before each opening and 6 to 12 ns after each switch command,
* where the phase generator's delayed edge follows no source corner.
vmk1 mk1 0 pulse(0 1 241n 2n 2n 2n 250n)
rmk1 mk1 0 1meg
vmk2 mk2 0 pulse(0 1 249n 1n 1n 1n 250n)
rmk2 mk2 0 1meg
vmk3 mk3 0 pulse(0 1 6n 2n 2n 2n 125n)
rmk3 mk3 0 1meg

* Two short runs set the sink's offset and gain so that the memory takes exactly j at the first step
* and j + 8 ua at the last, whatever the doubler sends into the residue node at the corner. The main
* run steps j + 0 to j + 8 ua, and the last run samples 14 ua with the supply 25 mV low, the bottom of
* the ripple, for the saturation margins alone.
.control
* The follower gate has no DC path while the memory holds at time zero, so it starts at the reference
* that a first operating point finds with the switches open.
tran 0.1n 0.2n
let vrefop = v(vref)[0]
set vrefv = $&vrefop
alterparam gric=$vrefv
destroy all
reset
tran 0.5n 300n 0 2n
meas tran ibottom find i(vres) at=249n
set bottomv = $&ibottom
destroy all
alterparam base=8u
reset
tran 0.5n 300n 0 2n
meas tran itop find i(vres) at=249n
let gain = (itop - $bottomv) / 8e-6
let stepnew = 1e-6 / gain
let idlenew = 4e-6 + (4e-6 - $bottomv) / gain
let basenew = 10 * stepnew
set stepv = $&stepnew
set idlev = $&idlenew
set basev = $&basenew
destroy all
alterparam base=0
alterparam step=$stepv
alterparam idle=$idlev
reset
tran 0.5n 5u 0 2n
let vtm = vdda - v(vtm)
let vtc = vdda - v(vtc)
let mmsd = v(xmem.vs) - v(xmem.x)
let mmsg = v(xmem.vs) - v(xmem.g)
let mcsd = v(xmem.x) - v(d)
let mcsg = v(xmem.x) - v(vcp)
let mmmargin = mmsd - (mmsg - vtm)
let mcmargin = mcsd - (mcsg - vtc)
let s1vgs = v(xmem.ga) - v(d)
let s2vgs = v(xmem.gb) - v(xmem.gr)
shell rm -f hold.dat
echo "# i_sampled i_held" > hold.dat
let mm_min = 1
let mc_min = 1
let is_min = 1
let is_max = 0
let k = 1
while k < 10
  let ts = k * 500n + 249n
  let th = k * 500n + 498n
  meas tran is find i(vres) at=$&ts
  meas tran ih find i(vhin) at=$&th
  meas tran ms find mmmargin at=$&ts
  meas tran mh find mmmargin at=$&th
  meas tran cs find mcmargin at=$&ts
  meas tran ch find mcmargin at=$&th
  echo "$&is $&ih" >> hold.dat
  let mm_min = min(mm_min, min(ms, mh))
  let mc_min = min(mc_min, min(cs, ch))
  let is_min = min(is_min, is)
  let is_max = max(is_max, is)
  let k = k + 1
end
meas tran vgs1 find s1vgs at=4200n
meas tran vgs2 find s2vgs at=4200n
meas tran vs_hold find v(xmem.vs) at=4998n
meas tran hin_v find v(hin) at=4998n
meas tran res_v find v(res) at=4749n
let is_min_ua = is_min * 1e6
let is_max_ua = is_max * 1e6
echo "mm_margin_v = $&mm_min"
echo "mc_margin_v = $&mc_min"
echo "i_sampled_min_ua = $&is_min_ua"
echo "i_sampled_max_ua = $&is_max_ua"
echo "s1_vgs_v = $&vgs1"
echo "s2_vgs_v = $&vgs2"
echo "vs_hold_v = $&vs_hold"
echo "hin_v = $&hin_v"
echo "res_v = $&res_v"
destroy all
alterparam base=$basev
alterparam droop=0.025
reset
tran 0.5n 520n 0 2n
let vtm = vdda - v(vtm)
let vtc = vdda - v(vtc)
let mmmargin = v(xmem.vs) - v(xmem.x) - (v(xmem.vs) - v(xmem.g) - vtm)
let mcmargin = v(xmem.x) - v(d) - (v(xmem.x) - v(vcp) - vtc)
meas tran ilow find i(vres) at=249n
meas tran ms find mmmargin at=249n
meas tran mh find mmmargin at=498n
meas tran cs find mcmargin at=249n
meas tran ch find mcmargin at=498n
let mm_low = min(ms, mh)
let mc_low = min(cs, ch)
let ilow_ua = ilow * 1e6
echo "i_top_ua = $&ilow_ua"
echo "mm_margin_low_v = $&mm_low"
echo "mc_margin_low_v = $&mc_low"
.endc

.end
