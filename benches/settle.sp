settling of the residue sample, 14 to 2 ua and 2 to 14 ua of memory current, read 115 ns after the join

* floating bootstrap plates stop the operating point at ss_cold without a shunt to ground
.option rshunt=1e12
.param first=9u second=-1u loadref=0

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

* controller outputs: cycle 0 and cycle 1 of a conversion, twice
* Cycle 0 samples the pin into a while b holds, and cycle 1 holds a while b takes the residue. The pin
* changes from the first level to the second while a holds, so b's second residue starts from the
* other end of the range. The clock stays low after the last fall, so nothing moves while b's last
* sample runs on to its settled value.
* The bootstrap plates float in the operating point while a switch is on, so both memories start
* holding with their held gates set, a samples from 3 ns and b samples from 3 ns to 20 ns.
.param gric={vdd-0.64}
.ic v(xmema.g)={gric} v(xmema.gr)={gric} v(xmemb.g)={gric} v(xmemb.gr)={gric}
vclk clks 0 pwl(0 0 1n {vddd} 125n {vddd} 126n 0 250n 0 251n {vddd} 375n {vddd} 376n 0
+ 500n 0 501n {vddd} 625n {vddd} 626n 0 750n 0 751n {vddd} 875n {vddd} 876n 0)
rclk clks clk 1k
vsa sas 0 pwl(0 0 2n 0 3n {vddd} 250n {vddd} 251n 0 500n 0 501n {vddd} 750n {vddd} 751n 0)
rsa sas samp_a 1k
vha has 0 pwl(0 {vddd} 1n {vddd} 1.5n 0 250n 0 251n {vddd} 500n {vddd} 501n 0 750n 0 751n {vddd})
rha has hold_a 1k
vsb sbs 0 pwl(0 0 2n 0 3n {vddd} 20n {vddd} 21n 0 375n 0 376n {vddd} 500n {vddd} 501n 0 875n 0 876n {vddd})
rsb sbs samp_b 1k
vhb hbs 0 pwl(0 {vddd} 1n {vddd} 1.5n 0 21n 0 22n {vddd} 250n {vddd} 251n 0 500n 0 501n {vddd} 750n {vddd} 751n 0)
rhb hbs hold_b 1k
vcv cvs 0 pwl(0 {vddd} 250n {vddd} 251n 0 500n 0 501n {vddd} 750n {vddd} 751n 0)
rcv cvs conv0 1k

xphases vdda vddd 0 clk samp_a samp_b hold_a hold_b conv0
+ smpa smpab hlda hldab jna jnab smpb smpbb hldb hldbb jnb jnbb ina inab repl replb lat latb phases

* memory pair and input steering, wired as in the macro; b reaches the residue node through a probe
xmema vdda 0 da hina res vrefa vcp vfb vfbc smpa smpab hlda hldab jna jnab si_memory
xmemb vdda 0 db hinb resb vrefb vcp vfb vfbc smpb smpbb hldb hldbb jnb jnbb si_memory
xinput vdda 0 iin da vfb vfbc ina inab si_input
vhina hina hin 0
vhinb hinb hin 0
vresb resb res 0
vrefpa vref vrefa 0
vrefpb vref vrefb 0

* Each closing of s2 draws charge from vref into its bootstrap, so in operation vref sits slightly below
* its dc level. A first run measures the mean current that the memories draw from vref over one cycle of
* each, and this load, present only at the operating point, starts vref at that level.
iloadref vref 0 pwl(0 {loadref} 1p 0)

* photodiode; the source also runs backwards so that the residue reaches the bottom of its range
* An input of 9 uA leaves 13 uA in a and 14 uA in b, and -1 uA leaves 3 uA in a and 2 uA in b.
ipd iin 0 pwl(0 {first} 255n {first} 285n {second})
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

.save i(vresb) v(jnb) v(vref) v(vdda) i(vrefpa) i(vrefpb)

* b's first residue is read as it opens at 500 ns. Its second joins about 10 ns after the clock fall
* at 875 ns and is read 115 ns after the join. It is read again 400 ns and 700 ns after the join, where
* it has settled, and the line through those two reads gives the settled value at the first read,
* because vref, vcp and the held current of a drift slowly once the clock has stopped.
.control
* The held gates have no DC path while both memories hold at time zero, so they start at the reference
* that a first operating point finds with the switches open, once without the load and once with it.
tran 0.1n 0.2n
let vrefop = v(vref)[0]
set vrefv = $&vrefop
alterparam gric=$vrefv
destroy all

* mean draw on vref from 250 ns to 750 ns, one sample of each memory, at a steady input
alterparam first=4e-6
alterparam second=4e-6
reset
tran 0.5n 750n
meas tran drawa integ i(vrefpa) from=250n to=750n
meas tran drawb integ i(vrefpb) from=250n to=750n
let draw = (drawa + drawb) / 500n
set drawv = $&draw
destroy all
alterparam loadref=$drawv
reset
tran 0.1n 0.2n
let vrefop = v(vref)[0]
set vrefv = $&vrefop
echo "vref at the operating point: $vrefv V with the load of $drawv A"
alterparam gric=$vrefv
destroy all

shell rm -f settle.dat
echo "# join_s from_a read_s read_a early_s early_a late_s late_a" > settle.dat
foreach level 9e-6 -1e-6
  let other = 8e-6 - $level
  set otherv = $&other
  alterparam first=$level
  alterparam second=$otherv
  reset
  tran 0.5n 1600n
  meas tran from find i(vresb) at=499n
  let half = v(vdda)[0] / 2
  meas tran join when v(jnb)=$&half rise=1 td=760n
  let tread = join + 115n
  let tearly = join + 400n
  let tlate = join + 700n
  meas tran read find i(vresb) at=$&tread
  meas tran early find i(vresb) at=$&tearly
  meas tran late find i(vresb) at=$&tlate
  meas tran vrefjoin find v(vref) at=$&join
  let joined = join - 750n
  echo "$&joined $&from 115e-9 $&read 400e-9 $&early 700e-9 $&late" >> settle.dat
  destroy all
end
.endc

.end
