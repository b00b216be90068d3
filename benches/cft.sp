feedthrough of one memory at 4 ua, cancelled and with the follower gate tied to vref

.param jstand=4u step=1u idle=4u
.param period=500n

* floating bootstrap plates stop the operating point at ss_cold without a shunt to ground
.option rshunt=1e12

* supplies and reference current
vdda vdda 0 {vdd}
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
* Both held gates start at 0.68 V, in the middle of the levels (0.64 to 0.72 V) at which the first
* operating point converged at every corner and mismatch sample; 0.6 V failed at ss_cold.
.param gstart=0.68
.param gric={gstart}
.ic v(xmem.g)={gstart} v(xmem.gr)={gric}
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

* input sink, on only while the memory samples; it carries j plus 4 ua of signal plus the
* current that the doubler sources into the residue node while its input is idle
iin vdda ind pulse(0 {jstand+idle+4*step} 125n 1n 1n 134n {period})
rin ind 0 100meg
xid ind ind 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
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

* reference case, the follower gate tied to vref so that s2 cancels nothing; 100 kohm settles the
* tie within 30 ns, and 10 kohm stopped the operating point in one mismatch sample
.param rtie=1e15
rtie xmem.gr vref {rtie}

.tran 0.5n 1.5u
.save i(vres) i(vhin) v(xmem.gr) v(vref)

.control
* The held gates have no DC path while the memory holds at time zero, so both start at the reference
* that a first operating point finds with the switches open, where the memory's gate sits at the
* 8 uA of this bench. With the memory's gate left at 0.68 V the operating point of one mismatch sample
* converged only by ngspice's transient fallback.
tran 0.1n 0.2n
let vrefop = v(vref)[0]
set vrefv = $&vrefop
alterparam gric=$vrefv
alterparam gstart=$vrefv
destroy all
reset

* The sink is trimmed in a short run so that the memory takes exactly j + 4 ua in every mismatch
* sample, the current at which the follower gate and the memory gate sit at one voltage.
tran 0.5n 300n
meas tran ifirst find i(vres) at=249n
let idlenew = 4e-6 + (8e-6 - ifirst)
set idlev = $&idlenew
alterparam idle=$idlev
destroy all
reset

shell rm -f cft.dat
echo "# flag error" > cft.dat
foreach tie 1e15 1e5
  alterparam rtie=$tie
  reset
  run
  meas tran is find i(vres) at=1249n
  meas tran ih find i(vhin) at=1498n
  let err = ih - is
  let errna = err * 1e9
  if $tie > 1e6
    echo "1 $&err" >> cft.dat
    echo "error_cancelled_na = $&errna"
  else
    echo "0 $&err" >> cft.dat
    echo "error_reference_na = $&errna"
  end
end
.endc

.end
