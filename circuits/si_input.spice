.subckt si_input VDDA VSS IIN DA VFB VFBC INA INAB

* standing current j
xj IIN VFBC JS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ bias cascode unit
xjs JS VFB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ bias sink unit, 4 ua

* pin to memory a
xa1 IIN INA DA VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ weak inversion at ss_cold, so wide
xa2 IIN INAN DA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ as the memory routing gates
xa3 INAN INA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xa4 INAN INA VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit

* pin to the replica, static gates so that a stopped clock leaves it on
xr1 IIN INAB DR VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same as the memory path
xr2 IIN INABN DR VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same as the memory path
xr3 INABN INAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xr4 INABN INAB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit

* replica of a sampling memory
xrs VDDA SR VSS rppd w=0.5u l=25u b=0 $ 13 kohm, puts the pin within a few mv of the memory terminal at midscale
xrm DR DR SR SR sg13_lv_pmos w=3u l=0.3u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same as the memory transistor
xcwr DR VSS cparasitic c=5f

.ends si_input
