.subckt testmirror VDDA VSS HIN TPC ITEST TEN IBP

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
xmc1 ac gate sc1 VSS sg13_lv_nmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches a doubler unit
xrc1 sc1 VSS VSS rppd w=0.5u l=28u $ matches a doubler unit
xcc1 ITEST tct ac VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ matches a doubler cascode
xmc2 ac gate sc2 VSS sg13_lv_nmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches a doubler unit
xrc2 sc2 VSS VSS rppd w=0.5u l=28u $ matches a doubler unit
xcc2 ITEST tct ac VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ matches a doubler cascode

* copy drain held at the doubler's drain level by a third copy of its amplifier
* The pin sits 0.1 to 0.2 V above HIN, so on the doubler's own cascode gate line the copy would run
* 0.1 to 0.4 % high.
xrp dref pg VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 2 uA, as the doubler's reference
xrr dref VSS VSS rppd w=0.5u l=290u $ 150 kohm, as the doubler's reference
xrd dref drefg VSS rppd w=0.5u l=19u $ 10 kohm, no current, lets the loop-gain testbench drive the reference gate
xat at pg VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 2 uA tail
xa1 ad drefg at VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ as the doubler's amplifiers
xa2 tct ac at VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ as the doubler's amplifiers
xa3 ad ad VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as the doubler's amplifiers
xa4 tct ad VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as the doubler's amplifiers
xka tct VSS cap_cmim w=10u l=10u $ as the doubler's amplifiers

* copy held off outside test mode
* With their gates at VSS the long copy units still conduct about 9 nA each at ff_hot, so the
* cascodes are turned off hard, with their gates at VSS and the copy's drain at VDDA.
xno tct tenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
xpo ac tena VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, little leakage into the copy in test mode

* standing current returned to the pin, J plus the doubler's 2 uA shift
* The return's feed passes a resistor, so that its sink works near the level of the input pin, where the
* input's own J sink works. Both sinks move 0.1 to 0.2 uA per volt of their drains.
xrj IBP pg VSS rppd w=0.5u l=45u $ 24 kohm, 0.1 V at 4 uA
xpdm pd pg VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ as the doubler's reference diode
xpdc pg TPC pd VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ cascode
xpom po pg VDDA VDDA sg13_lv_pmos w=12u l=2u ng=3 as=2.32p ad=2.32p ps=25.7u pd=25.7u $ 6 uA
xpoc pc TPC po VDDA sg13_lv_pmos w=12u l=2u ng=3 as=2.32p ad=2.32p ps=25.7u pd=25.7u $ cascode
xpos ITEST tenb pc VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ switch, 0.5 um long so that it leaks under 1 nA at ff_hot

* wire loads
xcwgate gate VSS cparasitic c=5f
xcwtct tct VSS cparasitic c=5f
xcwitest ITEST VSS cparasitic c=20f
.ends testmirror
