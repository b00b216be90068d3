.subckt comparator VDDA VSS IN LAT LATB Q QB

* input level and its complement
xnin INB IN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ long to limit current near the trip point
xpin INB IN VDDA VDDA sg13_lv_pmos w=1.5u l=1u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ wider to centre the trip point

* input clamp
* Diodes across the inverter hold the comparison node within tens of millivolts of the trip point, so the
* node never slews from a rail and the copy and threshold sources stay saturated. INB carries the decision.
xnc IN IN INB VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ conducts when the node rises
xpc IN IN INB VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ conducts when the node falls

* regenerative latch
xnt tail LAT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tail, on while LAT is high
xn1 x1 INB tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ input pair
xn2 x2 IN tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ input pair
xn3 om op x1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cross-coupled
xn4 op om x2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cross-coupled
xp3 om op VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cross-coupled
xp4 op om VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cross-coupled
xp5 om LAT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ precharge
xp6 op LAT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ precharge
xp7 x1 LAT VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge
xp8 x2 LAT VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge
xne om LATB op VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ equalizer during reset

* set-reset latch, holds while both latch outputs are high
xpq1 Q om VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand
xpq2 Q QB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand
xnq1 Q om nq VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand
xnq2 nq QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand
xpb1 QB op VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand
xpb2 QB Q VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand
xnb1 QB op nb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand
xnb2 nb Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand

* wire loads
xcwin IN VSS cparasitic c=2f
xcwq Q VSS cparasitic c=5f
xcwqb QB VSS cparasitic c=5f
.ends comparator
