test pin: held current copied into a pin held at 0.6 V
.param ix=4u

* bias stand-ins, 4 uA each with output resistance and capacitance
ibp1 IBP1 0 4u
rbp1 IBP1 0 100meg
cbp1 IBP1 0 50f
ibp2 IBP2 0 4u
rbp2 IBP2 0 100meg
cbp2 IBP2 0 50f
ibn1 0 IBN1 4u
rbn1 IBN1 0 100meg
cbn1 IBN1 0 50f

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vss VSS 0 0

* held current stand-in: pmos mirror fed with J + x
ibench bench_in 0 {4u+ix}
rbench bench_in 0 100meg
rbs bench_in held_gate 10k
xsd held_gate held_gate VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u
xsm held_mid held_gate VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u
xsc held_out held_bias held_mid VDDA sg13_lv_pmos w=8u l=1u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u
vsbias held_bias_src 0 0.25
rsbias held_bias_src held_bias 10k
vheld held_out HIN 0

* clock-side logic: latches idle, replica on, test enable rises at 1 us
vten ten_in 0 pulse(0 {vddd} 1u 1n 1n 1 2)
xten1 ten_b ten_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xten2 ten_b ten_in VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xten3 TEN ten_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xten4 TEN ten_b VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
vctl ctl_in 0 {vdd}
xl1 LAT ctl_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xl2 LAT ctl_in VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xl3 LATB LAT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xl4 LATB LAT VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr1 REPLB ctl_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xr2 REPLB ctl_in VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr3 REPL REPLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xr4 REPL REPLB VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* stage
xdbl VDDA VSS HIN RES CLO CHI TCN TPC DLO DHI REPL REPLB IBP1 IBN1 doubler
xcmplo VDDA VSS CLO LAT LATB DLO DLOB comparator
xcmphi VDDA VSS CHI LAT LATB DHI DHIB comparator
xtm VDDA VSS HIN TPC ITEST TEN IBP2 testmirror

* tester: pin held at 0.6 V through its source resistance
vtester tester 0 0.6
rtester tester ITEST 1k

.control
set num_threads=1
echo "# i_held i_test" > testpin.dat
foreach x 1u 4u 7u
  alterparam ix=$x
  reset
  tran 2n 5u
  meas tran held avg i(vheld) from=3u to=5u
  meas tran pin avg i(vtester) from=3u to=5u
  meas tran pin_off avg i(vtester) from=0.5u to=0.9u
  meas tran res_v avg v(RES) from=3u to=5u
  meas tran hin_v avg v(HIN) from=3u to=5u
  let i_held = held - 4u
  let i_test = -pin
  let i_off = -pin_off
  echo "$&i_held $&i_test" >> testpin.dat
  echo "case x=$x i_held=$&i_held i_test=$&i_test off=$&i_off res=$&res_v hin=$&hin_v"
end
.endc
.end
