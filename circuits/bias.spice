.subckt bias VDDA VSS IREF VREF VCP VFB VFBC IBP1 IBP2 IBN1 IBN2

* reference diode, cascoded like the sinks it feeds
xn0c IREF VFBC N0 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode unit
xn0 N0 IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sink unit, 4 ua
xrf IREF VFB VSS rppd w=0.5u l=100u b=0 $ 50 kohm, keeps the pin capacitance off the sink gates
xcf VFB VSS cap_cmim w=20u l=20u $ 0.6 pf
xcwf VFB VSS cparasitic c=10f

* pmos mirror
* left uncascoded so that the cascode bias cannot hold itself at zero
xn1 PB VFB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sink unit
xp0 PB PB VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ long for output resistance

* sink cascode bias
xp1 VFBC PB VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ pmos unit
xnd VFBC VFBC VSS VSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ weak diode lifts the cascodes above the sink saturation voltage

* sink currents for the other blocks
xn2c IBP1 VFBC N2 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode unit
xn2 N2 VFB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sink unit
xn3c IBP2 VFBC N3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode unit
xn3 N3 VFB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sink unit

* source currents for the other blocks
* A second pmos diode, fed by a cascoded copy of the reference sink, sets these outputs. It runs
* beside the uncascoded loop above, which cannot rest at zero, so neither needs a start-up circuit.
xn6c PC VFBC N6 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode unit
xn6 N6 VFB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sink unit
xp6 PA PC VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ pmos unit
xp6c PC VPC PA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ wide cascode, small saturation voltage
xp2 A2 PC VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ pmos unit
xp2c IBN1 VPC A2 VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ as the diode cascode
xp3 A3 PC VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ pmos unit
xp3c IBN2 VPC A3 VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ as the diode cascode
xn7 VPC VFB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sink unit
xp7 VPC VPC VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ weak diode sets the cascode gate a saturation voltage below the unit gate

* follower reference from a copy of m3 at its own current
* VREF is the replica's own node with no filter resistor, so that the charge that each closing of S2
* draws, about 15 fC, does not hold it low in conversion and take the memory's headroom at ss_cold.
xra VDDA SA VSS rppd w=1u l=43u b=0 $ 11.5 kohm, 0.09 v at 8 ua
xm3r VREF VREF SA SA sg13_lv_pmos w=3u l=0.3u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same as m3
xn4ca VREF VFBC N4A VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode unit
xn4a N4A VFB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sink unit
xn4cb VREF VFBC N4B VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode unit
xn4b N4B VFB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sink unit
xcr VREF VDDA cap_cmim w=45u l=45u $ 3 pf, to vdda so that the reference follows the memory source

* memory cascode gate from a narrow copy of the memory at midscale density
xrb VDDA SB VSS rppd w=0.5u l=45u b=0 $ 24 kohm, the cascode gate sits higher than the follower drop alone would put it
xmbr VCU VCU SB SB sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ quarter density of mm for about 0.1 v of drain margin
xn5c VCU VFBC N5 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode unit
xn5 N5 VFB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sink unit
xrc VCU VCP VSS rppd w=0.5u l=1900u b=0 $ 1 mohm, supply edges must not reach the cascode gate
xcc VCP VDDA cap_cmim w=45u l=45u $ 3 pf, to vdda as the memory stack

.ends bias
