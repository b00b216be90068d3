.subckt si_memory VDDA VSS D HIN RES VREF VCP VFB VFBC SMP SMPB HLD HLDB JN JNB

* memory and its cascode
xmm X G VS VS sg13_lv_pmos w=3u l=0.3u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ halo length keeps |vt| above the cascode overdrive
xmc D VCP X VS sg13_lv_pmos w=24u l=0.6u ng=4 as=3.6p ad=3.6p ps=27.6u pd=27.6u $ wide for low overdrive, long for gain against the swing of d
xcg G VDDA cap_cmim w=14u l=14u $ kt/c and settling, to vdda so that the gate follows vs at a supply edge

* flipped voltage follower
xm3 Y3 GR VS VS sg13_lv_pmos w=3u l=0.3u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same as memory
xm3c Y VCP Y3 VS sg13_lv_pmos w=24u l=0.6u ng=4 as=3.6p ad=3.6p ps=27.6u pd=27.6u $ same as memory cascode
xcr GR VDDA cap_cmim w=14u l=14u $ equal to the memory gate cap
xmi Z VFB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ twice the bias unit, 8 ua
xmic Y VFBC Z VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ sink cascode
xm4 VS Y VDDA VDDA sg13_lv_pmos w=8u l=0.4u ng=2 as=1.2p ad=2.4p ps=9.2u pd=16.6u $ low drop at 23 ua, gate low enough for the follower
xcc Y VS cap_cmim w=6u l=6u $ miller, phase margin
xcy Y VDDA cap_cmim w=8u l=8u $ holds the gate-source voltage of m4 across supply edges
xcs VS VDDA cap_cmim w=8u l=8u $ 0.1 pf, vs follows the supply at an edge

* sampling switch s1, bootstrapped from d
xs1 G GA D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum charge
xa1 BA SMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, plate discharge
xa2 TA GA VDDA TA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, plate recharge
xa3 BA GA D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, follows the input
xa4 GA PA TA TA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, plate to gate
xa5 PA SMP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, parks the control high
xa6 PA SMP BA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, control follows the input
xa7 GA VDDA QA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, limits the drop on the off device
xa8 QA SMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, gate discharge
xca TA BA cap_cmim w=8u l=8u $ bootstrap, ten times the gate load

* reference switch s2, bootstrapped from vref, a copy of s1
* s2 samples vref through a resistor and a small cap so that its outer node looks like d at the opening,
* otherwise the filtered vref takes its share of the channel charge and s2 injects less than s1
xrv VREF VR VSS rppd w=0.5u l=190u b=0 $ 100 kohm, much slower than the opening, settles in the sample phase
xcv VR VDDA cap_cmim w=3.4u l=3.4u $ 17 ff, with about 8 ff of wiring and resistor on vr it matches the charge split of s1 into the residue node
xs2 GR GB VR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ copy of s1
xb1 BB SMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, plate discharge
xb2 TB GB VDDA TB sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, plate recharge
xb3 BB GB VR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, follows the input
xb4 GB PB TB TB sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, plate to gate
xb5 PB SMP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, parks the control high
xb6 PB SMP BB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, control follows the input
xb7 GB VDDA QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, limits the drop on the off device
xb8 QB SMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum, gate discharge
xcb TB BB cap_cmim w=8u l=8u $ copy of the s1 bootstrap

* routing to the doubler and the residue node
xh1 D HLD HIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ weak inversion at ss_cold, so wide
xh2 D HLDB HIN VDDA sg13_lv_pmos w=6u l=0.13u ng=2 as=0.9p ad=1.8p ps=7.8u pd=15.6u $ carries the gate at ss_cold, where d sits 0.1 v below the cascode's margin with 2 um
xj1 D JN RES VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ as the hold gate
xj2 D JNB RES VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ as the hold gate

.ends si_memory
