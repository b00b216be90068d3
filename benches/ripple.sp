held input and held residue with a square wave on the analog supply

* floating bootstrap plates stop the operating point at ss_cold without a shunt to ground
.option rshunt=1e12
.param iin=-1u
.param ripple=0.05 offset=10n amp=0

* supplies and reference current
vdda vdda 0 pwl(0 {vdd} {offset} {vdd}
+ {offset+0n+1n} {vdd+amp*ripple/2} {offset+100n} {vdd+amp*ripple/2} {offset+100n+1n} {vdd-amp*ripple/2} {offset+200n} {vdd-amp*ripple/2}
+ {offset+200n+1n} {vdd+amp*ripple/2} {offset+300n} {vdd+amp*ripple/2} {offset+300n+1n} {vdd-amp*ripple/2} {offset+400n} {vdd-amp*ripple/2}
+ {offset+400n+1n} {vdd+amp*ripple/2} {offset+500n} {vdd+amp*ripple/2} {offset+500n+1n} {vdd-amp*ripple/2} {offset+600n} {vdd-amp*ripple/2}
+ {offset+600n+1n} {vdd+amp*ripple/2} {offset+700n} {vdd+amp*ripple/2} {offset+700n+1n} {vdd-amp*ripple/2} {offset+800n} {vdd-amp*ripple/2}
+ {offset+800n+1n} {vdd+amp*ripple/2} {offset+900n} {vdd+amp*ripple/2} {offset+900n+1n} {vdd-amp*ripple/2} {offset+1000n} {vdd-amp*ripple/2})
vddd vddd 0 {vddd}
iref vdda iref 4u
rref iref 0 100meg
cref iref 0 2p

xbias vdda 0 iref vref vcp vfb vfbc ibp1 ibp2 ibn1 ibn2 bias

* start the bias loop near its working point, without it the solver stalls on iref at ss_cold and in
* some mismatch samples
.nodeset v(iref)=0.45 v(vref)={vdd-0.6} v(vfb)=0.45 v(vfbc)=0.62 v(xbias.pb)=0.54 v(xbias.pc)=0.54 v(xbias.vpc)=0.26 v(xdoubler.well)={vdd}

* controller outputs: cycle 0 samples the pin into a, cycle 1 holds a while b takes the residue,
* cycle 2 holds b while a takes the next residue
* The bootstrap plates float in the operating point while a switch is on, so both memories start
* holding with their held gates set, a samples from 3 ns and b samples from 3 ns to 20 ns.
* Both held gates start at one level that follows the supply, VDDA less 0.64 V (0.50 V at ss_cold,
* 0.62 V at 1.26 V); fixed starting levels left no operating point at one corner or another.
.param gric={vdd-0.64}
.ic v(xmema.g)={gric} v(xmema.gr)={gric} v(xmemb.g)={gric} v(xmemb.gr)={gric}
vclk clks 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clks clk 1k
vsa sas 0 pwl(0 0 2n 0 3n {vddd} 250n {vddd} 251n 0 625n 0 626n {vddd})
rsa sas samp_a 1k
vha has 0 pwl(0 {vddd} 1n {vddd} 1.5n 0 250n 0 251n {vddd} 500n {vddd} 501n 0)
rha has hold_a 1k
vsb sbs 0 pwl(0 0 2n 0 3n {vddd} 20n {vddd} 21n 0 375n 0 376n {vddd} 500n {vddd} 501n 0)
rsb sbs samp_b 1k
vhb hbs 0 pwl(0 {vddd} 1n {vddd} 1.5n 0 21n 0 22n {vddd} 250n {vddd} 251n 0 500n 0 501n {vddd})
rhb hbs hold_b 1k
vcv cvs 0 pwl(0 {vddd} 250n {vddd} 251n 0)
rcv cvs conv0 1k

xphases vdda vddd 0 clk samp_a samp_b hold_a hold_b conv0
+ smpa smpab hlda hldab jna jnab smpb smpbb hldb hldbb jnb jnbb ina inab repl replb lat latb phases

* memory pair and input steering, wired as in the macro; each memory reaches HIN through a current probe
xmema vdda 0 da hina res vref vcp vfb vfbc smpa smpab hlda hldab jna jnab si_memory
xmemb vdda 0 db hinb res vref vcp vfb vfbc smpb smpbb hldb hldbb jnb jnbb si_memory
xinput vdda 0 iin da vfb vfbc ina inab si_input
vhina hina hin 0
vhinb hinb hin 0

* photodiode; the source also runs backwards so that the residue reaches the bottom of its range
ipd iin 0 {iin}
cpd iin 0 2p
rpd iin 0 100meg

* stage: doubler, both comparators and the idle test mirror
xdoubler vdda 0 hin res clo chi tcn tpc diglo dighi repl replb ibp1 ibn1 doubler
xcomplo vdda 0 clo lat latb diglo diglob comparator
xcomphi vdda 0 chi lat latb dighi dighib comparator
xtest vdda 0 hin tpc itest ten ibp2 testmirror
vten tens 0 0
rten tens ten 1k
vtpin tpin 0 0.6
rtpin tpin itest 1k

* wire loads as in the macro
xcw_hin hin 0 cparasitic c=15f
xcw_res res 0 cparasitic c=15f
xcw_da da 0 cparasitic c=5f
xcw_db db 0 cparasitic c=5f
xcw_iin iin 0 cparasitic c=10f
xcw_vref vref 0 cparasitic c=10f
xcw_vcp vcp 0 cparasitic c=10f
xcw_lo diglo 0 cparasitic c=5f
xcw_hi dighi 0 cparasitic c=5f

.tran 0.5n 760n 0 1n

* time-step marks
* Steps of up to 1 ns need a restart before each opening and 6 to 12 ns after each switch command,
* where the phase generator's delayed edge follows no source corner. Without the first two the held
* currents moved by up to 23 nA, and without the third one run at ff_hot stopped on a time step too small.
vmk1 mk1 0 pulse(0 1 241n 2n 2n 2n 250n)
rmk1 mk1 0 1meg
vmk2 mk2 0 pulse(0 1 249n 1n 1n 1n 250n)
rmk2 mk2 0 1meg
vmk3 mk3 0 pulse(0 1 6n 2n 2n 2n 125n)
rmk3 mk3 0 1meg
.save i(vhina) i(vhinb) v(vref)

* Memory a opens about 1.5 ns after 250 ns and b after 500 ns, and each held current is read at the
* end of its hold. An input of -1 uA leaves 3 uA in a and 2 uA in b, and 9 uA leaves 13 uA and 14 uA.
* The offsets place the last edge 0 to 80 ns before each opening with both signs; 51.5 ns puts a
* rising edge on the opening of a and 1.5 ns a falling edge on the opening of b.
.control
* The follower gate has no DC path while the memory holds at time zero, so it starts at the reference
* that a first operating point finds with the switches open.
tran 0.1n 0.2n
let vrefop = v(vref)[0]
set vrefv = $&vrefop
alterparam gric=$vrefv
destroy all
reset
shell rm -f ripple.dat
echo "# memory iin_a offset_s held_with_ripple held_quiet" > ripple.dat
foreach level -1e-6 9e-6
  alterparam iin=$level
  alterparam amp=0
  alterparam offset=10n
  reset
  run
  meas tran quieta find i(vhina) at=498n
  meas tran quietb find i(vhinb) at=748n
  set quietav = $&quieta
  set quietbv = $&quietb
  foreach off 1.5e-9 4.15e-8 5.15e-8 7.15e-8 9.15e-8 1.415e-7 1.715e-7 1.915e-7
    alterparam amp=1
    alterparam offset=$off
    reset
    run
    meas tran helda find i(vhina) at=498n
    meas tran heldb find i(vhinb) at=748n
    echo "1 $level $off $&helda $quietav" >> ripple.dat
    echo "2 $level $off $&heldb $quietbv" >> ripple.dat
  end
end
.endc

.end
