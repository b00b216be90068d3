loop gain of the flipped voltage follower, sampling and holding, 0 to 15 ua

.param imem=8u samp=1 hold=0 gset=0.5 rgset=1e15

* floating bootstrap plates stop the operating point at ss_cold without a shunt to ground
.option rshunt=1e12

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 4u
rref iref 0 100meg
cref iref 0 2p

xbias vdda 0 iref vref vcp vfb vfbc ibp1 ibp2 ibn1 ibn2 bias

* controller outputs held static for the small-signal runs
vclk clk 0 0
vsa sas 0 {samp*vddd}
rsa sas samp_a 1k
vha has 0 {hold*vddd}
rha has hold_a 1k
rsb samp_b 0 1k
rhb hold_b 0 1k
rcv conv0 0 1k

xphases vdda vddd 0 clk samp_a samp_b hold_a hold_b conv0
+ smpa smpab hlda hldab jna jnab smpb smpbb hldb hldbb jnb jnbb ina inab repl replb lat latb phases

xmem vdda 0 d hin res vref vcp vfb vfbc smpa smpab hlda hldab jna jnab si_memory

* memory current in the sampling phase
iin res 0 {imem}
rin res 0 100meg
cin res 0 2p

* stage load: doubler with its residue on its own replica, both comparators reset, idle test mirror
xdoubler vdda 0 hin resd clo chi tcn tpc diglo dighi replon replonb ibp1 ibn1 doubler
xcomplo vdda 0 clo latoff laton diglo diglob comparator
xcomphi vdda 0 chi latoff laton dighi dighib comparator
xtest vdda 0 hin tpc itest ten ibp2 testmirror
xrpn replon replonb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrpp replon replonb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
vrpl replonbs 0 0
rrpl replonbs replonb 1k
xltn laton latoff 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xltp laton latoff vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
vlat latoffs 0 0
rlat latoffs latoff 1k
vten tens 0 0
rten tens ten 1k
vtpin tpin 0 0.6
rtpin tpin itest 1k
xcw_hin hin 0 cparasitic c=15f
xcw_res resd 0 cparasitic c=15f
xcw_d d 0 cparasitic c=5f

* held gate, set through a choke to the value that the sampling run found
rg xmem.g gx {rgset}
lg gx gy 1e6
vgy gy 0 {gset}

* the follower input is driven from vref with a small-signal source, and the loop gain is taken
* from the closed loop as t = h / (1 - h), h = vs / gr, because the error voltage of the loop is
* exactly the gate-source voltage of m3
vgr xmem.gr vref dc 0 ac 1

.control
set suffix = .dat
set wr_singlescale
foreach cur 0 8u 15u
  alterparam imem=$cur
  alterparam samp=1
  alterparam hold=0
  alterparam rgset=1e15
  reset
  op
  let gdc = v(xmem.g)
  let vsdc = v(xmem.vs)
  set gsetv = $&gdc
  echo "sampling $cur: vs $&vsdc g $&gdc"
  ac dec 20 1k 10g
  let h = v(xmem.vs) / v(xmem.gr)
  let t = h / (1 - h)
  let tre = real(t)
  let tim = imag(t)
  wrdata fvf_sample_$cur$suffix tre tim
  alterparam samp=0
  alterparam hold=1
  alterparam imem=0
  alterparam gset=$gsetv
  alterparam rgset=1
  reset
  op
  let vsh = v(xmem.vs)
  let hinh = v(hin)
  echo "holding $cur: vs $&vsh hin $&hinh"
  ac dec 20 1k 10g
  let h = v(xmem.vs) / v(xmem.gr)
  let t = h / (1 - h)
  let tre = real(t)
  let tim = imag(t)
  wrdata fvf_hold_$cur$suffix tre tim
end
.endc

.end
