.subckt testmirror VDDA VSS HIN TCN TPC ITEST TEN IBP

* enable to analog levels
xnt1 tenb TEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
xpt1 tenb TEN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum inverter
xnt2 tena tenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
xpt2 tena tenb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum inverter

* gate line joins HIN only in test mode
* The copy hangs on HIN through a gate switch instead of a drain switch, so that in normal
* operation its gate capacitance does not slow the held current.
xngs HIN tena gate VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ passes 0.2 to 0.65 V
xpgs HIN tenb gate VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ pmos half of the gate
xngo gate tenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the copy off

* full-scale copy of the held current, units as in the doubler
xmc1 ac1 gate sc1 VSS sg13_lv_nmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches a doubler unit
xrc1 sc1 VSS VSS rppd w=0.5u l=28u $ matches a doubler unit
xcc1 ITEST TCN ac1 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ matches a doubler cascode
xmc2 ac2 gate sc2 VSS sg13_lv_nmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches a doubler unit
xrc2 sc2 VSS VSS rppd w=0.5u l=28u $ matches a doubler unit
xcc2 ITEST TCN ac2 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ matches a doubler cascode

* standing current returned to the pin, J plus the doubler's 2 uA shift
xpdm pd IBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ as the doubler's reference diode
xpdc IBP TPC pd VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ cascode
xpom po IBP VDDA VDDA sg13_lv_pmos w=12u l=2u ng=3 as=2.32p ad=2.32p ps=25.7u pd=25.7u $ 6 uA
xpoc pc TPC po VDDA sg13_lv_pmos w=12u l=2u ng=3 as=2.32p ad=2.32p ps=25.7u pd=25.7u $ cascode
xpos ITEST tenb pc VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ switch

* wire loads
xcwgate gate VSS cparasitic c=5f
xcwitest ITEST VSS cparasitic c=20f
.ends testmirror
