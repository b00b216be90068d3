.subckt si_input VDDA VSS IIN DA VFB VFBC INA INAB IB

* standing current j
xj IIN VFBC JS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ bias cascode unit
xjs JS VFB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ bias sink unit, 4 ua

* pin to memory a
* The pin reaches the memory through a cascoded common-gate pair whose gates are held to VSS. The
* memory terminal follows VDDA while it samples, and any output conductance left here turns that
* motion into current taken from the photodiode's 2 pF.
xa1 IIN INA SA VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ the pin sits low, so an nmos alone conducts
xca MA VCG SA VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ weak inversion over 2 to 14 ua
xcb DA VCC MA VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=0.6p ps=8.6u pd=4.6u $ cascode, small drain on the memory terminal

* pin to the replica, a copy of the memory path
xr1 IIN INAB SR VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same as the memory path
xcr MR VCG SR VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same as the memory path
xcs DR VCC MR VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=0.6p ps=8.6u pd=4.6u $ same as the memory path

* replica of a sampling memory
xrs VDDA SP VSS rppd w=0.5u l=25u b=0 $ 13 kohm, keeps the replica drain near the memory terminal
xrm DR DR SP SP sg13_lv_pmos w=3u l=0.3u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same as the memory transistor
xcwr DR VSS cparasitic c=5f

* common-gate bias, a copy of the path device over a resistor that sets the pin level,
* and a resistor above it that sets the drain-source voltage of the lower device
xgt IB IBD VSS rppd w=0.5u l=58u b=0 $ 30 kohm, 0.12 v at 4 ua
xgd IBD IBD GS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ copy of the path device
xgr GS VSS VSS rppd w=0.5u l=115u b=0 $ 60 kohm, 0.24 v at 4 ua
xgf IBD VCG VSS rppd w=0.5u l=950u b=0 $ 500 kohm
xgc VCG VSS cap_cmim w=20u l=20u $ 0.6 pf to vss, 0.3 us
xgf2 IB VCC VSS rppd w=0.5u l=950u b=0 $ 500 kohm
xgc2 VCC VSS cap_cmim w=20u l=20u $ 0.6 pf to vss, 0.3 us

.ends si_input
