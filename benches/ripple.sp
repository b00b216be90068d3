held residue of one stage with a square wave on the analog supply


* floating bootstrap plates stop the operating point at ss_cold without a shunt to ground
.option rshunt=1e12
.param jstand=4u step=1u
.param ripple=0.05 offset=10n amp=0

* supplies and reference current
vdda vdda 0 pwl(0 {vdd} {offset} {vdd}
+ {offset+0n+1n} {vdd+amp*ripple/2} {offset+100n} {vdd+amp*ripple/2} {offset+100n+1n} {vdd-amp*ripple/2} {offset+200n} {vdd-amp*ripple/2}
+ {offset+200n+1n} {vdd+amp*ripple/2} {offset+300n} {vdd+amp*ripple/2} {offset+300n+1n} {vdd-amp*ripple/2} {offset+400n} {vdd-amp*ripple/2}
+ {offset+400n+1n} {vdd+amp*ripple/2} {offset+500n} {vdd+amp*ripple/2} {offset+500n+1n} {vdd-amp*ripple/2} {offset+600n} {vdd-amp*ripple/2}
+ {offset+600n+1n} {vdd+amp*ripple/2} {offset+700n} {vdd+amp*ripple/2} {offset+700n+1n} {vdd-amp*ripple/2} {offset+800n} {vdd-amp*ripple/2}
+ {offset+800n+1n} {vdd+amp*ripple/2} {offset+900n} {vdd+amp*ripple/2} {offset+900n+1n} {vdd-amp*ripple/2} {offset+1000n} {vdd-amp*ripple/2}
+ {offset+1000n+1n} {vdd+amp*ripple/2} {offset+1100n} {vdd+amp*ripple/2} {offset+1100n+1n} {vdd-amp*ripple/2} {offset+1200n} {vdd-amp*ripple/2}
+ {offset+1200n+1n} {vdd+amp*ripple/2} {offset+1300n} {vdd+amp*ripple/2} {offset+1300n+1n} {vdd-amp*ripple/2} {offset+1400n} {vdd-amp*ripple/2})
vddd vddd 0 {vddd}
iref vdda iref 4u
rref iref 0 100meg
cref iref 0 2p

xbias vdda 0 iref vref vcp vfb vfbc ibp1 ibp2 ibn1 ibn2 bias

* start the operating point near the reference diode voltage, without it the solver stalls on iref at ss_cold
.nodeset v(iref)=0.45 v(vfb)=0.45

* controller outputs, a samples the input and holds, b samples the residue and holds
vclk clks 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clks clk 1k
* the first 20 ns sample gives the held gates of memory a a DC path, so the operating point finds a working follower
vsa sas 0 pwl(0 {vddd} 20n {vddd} 21n 0 125n 0 126n {vddd} 250n {vddd} 251n 0)
rsa sas samp_a 1k
vha has 0 pwl(0 0 250n 0 251n {vddd} 500n {vddd} 501n 0)
rha has hold_a 1k
vsb sbs 0 pwl(0 0 375n 0 376n {vddd} 500n {vddd} 501n 0)
rsb sbs samp_b 1k
vhb hbs 0 pwl(0 0 500n 0 501n {vddd} 750n {vddd} 751n 0)
rhb hbs hold_b 1k
rcv conv0 0 1k

xphases vdda vddd 0 clk samp_a samp_b hold_a hold_b conv0
+ smpa smpab hlda hldab jna jnab smpb smpbb hldb hldbb jnb jnbb ina inab repl replb lat latb phases

xmema vdda 0 da hin resa vref vcp vfb vfbc smpa smpab hlda hldab jna jnab si_memory
xmemb vdda 0 db hinbm res vref vcp vfb vfbc smpb smpbb hldb hldbb jnb jnbb si_memory

* input sink, j plus 4 ua through a kit mirror
iin vdda ind {jstand+4*step}
rin ind 0 100meg
cin ind 0 2p
xid ind ind 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xio ino ind 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xioc resa vnc ino 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcwa resa 0 cparasitic c=20f

* b reaches the stage through a current probe
vhinb hinbm hin 0

* stage: doubler, both comparators and the idle test mirror
xdoubler vdda 0 hin res clo chi tcn tpc diglo dighi repl replb ibp1 ibn1 doubler
xcomplo vdda 0 clo lat latb diglo diglob comparator
xcomphi vdda 0 chi lat latb dighi dighib comparator
xtest vdda 0 hin tcn tpc itest ten ibp2 testmirror
vten tens 0 0
rten tens ten 1k
vtpin tpin 0 0.6
rtpin tpin itest 1k
xcw_hin hin 0 cparasitic c=15f
xcw_res res 0 cparasitic c=15f
xcw_da da 0 cparasitic c=5f
xcw_db db 0 cparasitic c=5f
xcw_lo diglo 0 cparasitic c=5f
xcw_hi dighi 0 cparasitic c=5f
xnb vnc vnc 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
rnb ibn2 vnc 1

.tran 0.5n 760n
.save i(vhinb) v(vdda)

* the square wave starts on the operating point, first rising; the sweep covers one ripple period
* against the 250 ns cycle, which spans the 1 us beat, and the last two cases put a falling edge on
* the opening of b and a rising edge on the opening of a
.control
shell rm -f ripple.dat
echo "# offset_s residue_with_ripple residue_quiet" > ripple.dat
alterparam amp=0
alterparam offset=10n
reset
run
meas tran quiet find i(vhinb) at=748n
set quietv = $&quiet
foreach off 1e-8 3e-8 5e-8 7e-8 9e-8 1.1e-7 1.3e-7 1.5e-7 1.7e-7 1.9e-7 1.5e-9 5.15e-8
  alterparam amp=1
  alterparam offset=$off
  reset
  run
  meas tran held find i(vhinb) at=748n
  echo "$off $&held $quietv" >> ripple.dat
end

.endc

.end
