.subckt doubler VDDA VSS HIN RES CLO CHI TCN TPC DLO DHI REPL REPLB IBP IBN

* input units, gates on HIN, cascodes regulated
xmi1 ai HIN si1 VSS sg13_lv_nmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ w/l 2/3 keeps 2 uA settling inside 120 ns
xri1 si1 VSS VSS rppd w=0.5u l=28u $ 15 kohm, 75 mV at midscale
xci1 HIN TCN ai VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ wide so it saturates under 0.1 V
xmi2 ai HIN si2 VSS sg13_lv_nmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ w/l 2/3 keeps 2 uA settling inside 120 ns
xri2 si2 VSS VSS rppd w=0.5u l=28u $ 15 kohm, 75 mV at midscale
xci2 HIN TCN ai VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ wide so it saturates under 0.1 V

* output units, cascodes regulated
* Each output unit is scaled up by 1.25%, so the gain sits near 2.025. The held residue droops at the
* top of the memory range, and a gain just above 2 offsets it, which leaves the most DNL margin for the
* ratio's spread.
* The residue node's standing source (xpjm) is scaled to match, because the gain also applies to J and the
* shift.
xmo1 ao HIN so1 VSS sg13_lv_nmos w=2.025u l=3u ng=1 as=0.587p ad=0.587p ps=4.63u pd=4.63u $ 1.25% wider than the input unit
xro1 so1 VSS VSS rppd w=0.5u l=27.65u $ 1.25% shorter than the input unit's
xco1 RES TCO ao VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ matches the input cascode
xmo2 ao HIN so2 VSS sg13_lv_nmos w=2.025u l=3u ng=1 as=0.587p ad=0.587p ps=4.63u pd=4.63u $ 1.25% wider than the input unit
xro2 so2 VSS VSS rppd w=0.5u l=27.65u $ 1.25% shorter than the input unit's
xco2 RES TCO ao VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ matches the input cascode
xmo3 ao HIN so3 VSS sg13_lv_nmos w=2.025u l=3u ng=1 as=0.587p ad=0.587p ps=4.63u pd=4.63u $ 1.25% wider than the input unit
xro3 so3 VSS VSS rppd w=0.5u l=27.65u $ 1.25% shorter than the input unit's
xco3 RES TCO ao VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ matches the input cascode
xmo4 ao HIN so4 VSS sg13_lv_nmos w=2.025u l=3u ng=1 as=0.587p ad=0.587p ps=4.63u pd=4.63u $ 1.25% wider than the input unit
xro4 so4 VSS VSS rppd w=0.5u l=27.65u $ 1.25% shorter than the input unit's
xco4 RES TCO ao VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ matches the input cascode

* input and output drains held at one level by two matched amplifiers
* Each amplifier's own offset grows with its output voltage, and both outputs sit at one level
* because both cascodes carry the same current at the same source voltage, so the offsets cancel.
xrp dref IBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 2 uA
xrr dref VSS VSS rppd w=0.5u l=290u $ 150 kohm, 0.3 V, a resistor because a gate-source voltage spreads too far over the corners
xat at IBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 2 uA tail
xa1 ad dref at well sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ wide for gm at 1 uA
xa2 TCN ai at well sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ matches xa1
xa3 ad ad VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ mirror load, small so its pole stays above the loop's unity gain
xa4 TCN ad VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ mirror load
xka TCN VSS cap_cmim w=10u l=10u $ 0.15 pF, puts the unity gain near 10 MHz for 65 degrees of margin
xrd dref drefo VSS rppd w=0.5u l=19u $ 10 kohm, no current, lets the loop-gain testbench drive each reference gate alone
xbt bt IBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ copy of the input amplifier
xb1 bd drefo bt well sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ copy of the input amplifier
xb2 TCO ao bt well sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ copy of the input amplifier
xb3 bd bd VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the input amplifier
xb4 TCO bd VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the input amplifier
xkb TCO VSS cap_cmim w=10u l=10u $ copy of the input amplifier

* amplifier wells on a filtered supply
* The pairs' wells sit on VDDA through a 0.5 us filter, so that a supply edge reaches neither their
* sources through the junctions nor their thresholds. Wells tied to the tails would cost 70 mV of
* output range and leave the output pair in triode at ss_cold and 14 uA.
xrw VDDA well VSS rppd w=0.5u l=1900u b=0 $ 1 Mohm, no current
xkw well VSS cap_cmim w=18u l=18u $ 0.5 pF

* half-scale copies for the comparators
xmql aql HIN sql VSS sg13_lv_nmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ one unit, half the held current
xrql sql VSS VSS rppd w=0.5u l=28u $ matches the unit
xcql CLO tcp aql VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ narrow, little drain capacitance
xmqh aqh HIN sqh VSS sg13_lv_nmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ one unit, half the held current
xrqh sqh VSS VSS rppd w=0.5u l=28u $ matches the unit
xcqh CHI tcp aqh VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ narrow, little drain capacitance

* comparator copy cascodes follow HIN
* The copies keep a passive cascode line 50 mV above HIN, because their drains swing rail to rail and
* would kick the regulated lines. The 2 uA that sets the shift also enters HIN, and the residue source
* returns it twice.
xrb tcp HIN VSS rppd w=0.5u l=48u $ 25 kohm, 50 mV at 2 uA
xpbm pb IBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half the reference
xpbc tcp TPC pb VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ cascode

* pmos reference, diode through its cascode
xpdm pd IBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ 4 uA near weak inversion, 4 um fingers as every pmos source
xpdc IBP TPC pd VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ cascode

* pmos cascode bias
xnd IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ diode for the bias cell's 4 uA
xnv TPC IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copies 4 uA
xpv TPC TPC VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ moderate inversion, leaves 0.2 V to 0.25 V on each main pmos source and its cascode at every corner
xkp TPC VDDA cap_cmim w=20u l=20u $ holds the cascode line against the residue node's swing at the join

* standing source J plus twice the shift current
xpjm pj IBP VDDA VDDA sg13_lv_pmos w=16.45u l=2u ng=4 as=2.98p ad=2.98p ps=35.2u pd=35.2u $ 8.225 uA: 2.025 times J plus the shift, less J, and 75 nA more, which centres the code offset at tt
xpjc RES TPC pj VDDA sg13_lv_pmos w=16u l=2u ng=4 as=2.9p ad=2.9p ps=34.3u pd=34.3u $ cascode

* digit sources
xplm pl IBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ 4 uA, half the full scale
xplc ql TPC pl VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ cascode
xpls RES DLOB ql VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ switch, small charge
xpld VSS DLO ql VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ dump keeps the source on, so its gate line stays quiet
xnli DLOB DLO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
xpli DLOB DLO VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum inverter
xphm ph IBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ 4 uA, half the full scale
xphc qh TPC ph VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ cascode
xphs RES DHIB qh VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ switch, small charge
xphd VSS DHI qh VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ dump keeps the source on, so its gate line stays quiet
xnhi DHIB DHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
xphi DHIB DHI VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum inverter

* comparator thresholds, x = 3 uA and x = 5 uA on the half scale
* The thresholds get a gate line of their own because the comparison nodes swing rail to rail,
* and that swing must not reach the shift current that enters HIN.
xnt pbt IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copies 4 uA
xptd pbt pbt VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ threshold reference diode
xptlm CLO pbt VDDA VDDA sg13_lv_pmos w=8.34u l=2u ng=2 as=1.81p ad=1.81p ps=17.8u pd=17.8u $ 4.5 uA, small to keep the comparison node fast
xpthm CHI pbt VDDA VDDA sg13_lv_pmos w=10.3u l=2u ng=2 as=2.24p ad=2.24p ps=21.8u pd=21.8u $ 5.5 uA

* residue replica
xpr rr rr VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 as=1.74p ad=1.74p ps=17.2u pd=17.2u $ wide, so 2 to 14 uA keep the node at 0.45 to 0.65 V
xnrs rr REPL RES VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ long enough to conduct at 0.6 V
xprs rr REPLB RES VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ pmos half of the gate

* wire loads
xcwhin HIN VSS cparasitic c=10f
xcwres RES VSS cparasitic c=10f
xcwtcn TCN VSS cparasitic c=5f
xcwtco TCO VSS cparasitic c=5f
xcwtcp tcp VSS cparasitic c=5f
xcwtpc TPC VSS cparasitic c=5f
xcwclo CLO VSS cparasitic c=2f
xcwchi CHI VSS cparasitic c=2f
xcwibp IBP VSS cparasitic c=5f

.ends doubler
