loop gain of the doubler's regulated cascodes, 2 to 14 ua held, memory joined or replica on

.param iheld=8u conv=0 isink=8u vforce_dc=0.3 vforcet_dc=0.3 rforce=1e15 test=0


* floating bootstrap plates stop the operating point at ss_cold without a shunt to ground
.option rshunt=1e12

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 4u
rref iref 0 100meg
cref iref 0 2p

xbias vdda 0 iref vref vcp vfb vfbc ibp1 ibp2 ibn1 ibn2 bias

* start the operating point near the reference diode voltage, without it the solver stalls on iref
.nodeset v(iref)=0.45 v(vref)={vdd-0.6} v(vfb)=0.45

* controller outputs held static, second half of the cycle
vclk clk 0 0
vsa sas 0 {vddd}
rsa sas samp_a 1k
rha hold_a 0 1k
rsb samp_b 0 1k
rhb hold_b 0 1k
vcv cvs 0 {conv*vddd}
rcv cvs conv0 1k

xphases vdda vddd 0 clk samp_a samp_b hold_a hold_b conv0
+ smpa smpab hlda hldab jna jnab smpb smpbb hldb hldbb jnb jnbb ina inab repl replb lat latb phases

* residue taken by memory a, or by the doubler's replica while conv0 keeps memory a off the node
xmem vdda 0 d hin resm vref vcp vfb vfbc smpa smpab hlda hldab jna jnab si_memory
vresm res resm 0
xcw_d d 0 cparasitic c=5f

* held current, cascoded pmos mirror fed with the held value
iheld bench_in 0 {iheld}
rheld bench_in 0 100meg
rhs bench_in held_gate 10k
xsd held_gate held_gate vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u
xsm held_mid held_gate vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u
xsc hin held_bias held_mid vdda sg13_lv_pmos w=8u l=1u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u
vsbias held_bias_src 0 0.25
rsbias held_bias_src held_bias 10k

* sink on the residue node that puts 8 ua into the memory or the replica at every held current
ires res 0 {isink}
rres res 0 100meg

* stage with both digits off, comparators and idle test mirror as loads
vdres res resd 0
xdbl vdda 0 hin resd clo chi tcn tpc dlo dhi repl replb ibp1 ibn1 doubler
xcmplo vdda 0 clo lat latb qlo qlob comparator
xcmphi vdda 0 chi lat latb qhi qhib comparator
xtm vdda 0 hin tpc itest ten ibp2 testmirror
vdlo dlos 0 0
rdlo dlos dlo 1k
vdhi dhis 0 0
rdhi dhis dhi 1k
vten tens 0 {test*vdd}
rten tens ten 1k
vtpin tpin 0 0.6
rtpin tpin itest 1k
xcw_hin hin 0 cparasitic c=15f
xcw_res res 0 cparasitic c=15f
xcw_lo dlo 0 cparasitic c=5f
xcw_hi dhi 0 cparasitic c=5f

* The reference gates of the two regulators (dref, drefo) are forced here, one with the small-signal
* source and the other held, and each loop gain follows from its closed loop as t = h / (1 - h),
* h = v(drain) / v(gate), because the error voltage of each loop is exactly the input difference of
* its amplifier. Driving both gates at once would add the input loop's answer through HIN to the
* output loop's and understate its margin by about 6 degrees.
vforce force 0 dc {vforce_dc} ac 1
rforce force xdbl.dref {rforce}
vforceo forceo 0 dc {vforce_dc} ac 0
rforceo forceo xdbl.drefo {rforce}

* The test mirror's copy has a third such regulator, on only in test mode. Its reference gate is
* forced the same way while the residue node is on its replica, as in a test freeze.
vforcet forcet 0 dc {vforcet_dc} ac 0
rforcet forcet xtm.drefg {rforce}

.control
set suffix = .dat
set wr_singlescale
foreach cur 2u 8u 14u
  alterparam iheld=$cur
  alterparam conv=0
  alterparam isink=8u
  alterparam rforce=1e15
  reset
  op
  let sink = 8u - i(vdres)
  set sinkv = $&sink
  foreach conv 0 1
    alterparam conv=$conv
    alterparam isink=$sinkv
    alterparam rforce=1e15
    reset
    op
    let drefdc = v(xdbl.dref)
    set drefv = $&drefdc
    alterparam vforce_dc=$drefv
    alterparam rforce=1
    reset
    op
    set name = doubler_joined
    if $conv = 1
      set name = doubler_replica
    end
    echo "$name $cur: memory $&i(vresm) hin $&v(hin) res $&v(res) dref $&v(xdbl.dref) ai $&v(xdbl.ai) ao $&v(xdbl.ao) tcn $&v(tcn) tco $&v(xdbl.tco)"
    alter @vforce[acmag] = 1
    alter @vforceo[acmag] = 0
    ac dec 20 1k 10g
    let h = v(xdbl.ai) / v(xdbl.dref)
    let t = h / (1 - h)
    let tre = real(t)
    let tim = imag(t)
    wrdata {$name}_input_$cur$suffix tre tim
    alter @vforce[acmag] = 0
    alter @vforceo[acmag] = 1
    ac dec 20 1k 10g
    let h = v(xdbl.ao) / v(xdbl.drefo)
    let t = h / (1 - h)
    let tre = real(t)
    let tim = imag(t)
    wrdata {$name}_output_$cur$suffix tre tim
  end
  alterparam conv=1
  alterparam test=1
  alterparam rforce=1e15
  reset
  op
  let drefdc = v(xdbl.dref)
  set drefv = $&drefdc
  let dreftdc = v(xtm.drefg)
  set dreftv = $&dreftdc
  alterparam vforce_dc=$drefv
  alterparam vforcet_dc=$dreftv
  alterparam rforce=1
  reset
  op
  echo "doubler_test $cur: copy drain $&v(xtm.ac) reference $&v(xtm.drefg) input drain $&v(xdbl.ai) itest $&v(itest)"
  alter @vforce[acmag] = 0
  alter @vforceo[acmag] = 0
  alter @vforcet[acmag] = 1
  ac dec 20 1k 10g
  let h = v(xtm.ac) / v(xtm.drefg)
  let t = h / (1 - h)
  let tre = real(t)
  let tim = imag(t)
  wrdata doubler_test_copy_$cur$suffix tre tim
  alter @vforcet[acmag] = 0
  alterparam test=0
end
.endc

.end
