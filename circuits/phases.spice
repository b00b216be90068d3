.subckt phases VDDA VDDD VSS CLK SAMP_A SAMP_B HOLD_A HOLD_B CONV0
+ SMPA SMPAB HLDA HLDAB JNA JNAB SMPB SMPBB HLDB HLDBB JNB JNBB INA INAB REPL REPLB LAT LATB

* latch clock
xn1 LAT CLK VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ drives both comparators
xp1 LAT CLK VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ drives both comparators
xn2 LATB LAT VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ drives both comparators
xp2 LATB LAT VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ drives both comparators

* input stretch
xn4 CONVD_n3 CONV0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp4 CONVD_n3 CONV0 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xr3 CONVD_n3 CONVD_rc3 VSS rppd w=0.5u l=20u b=0 $ 10 kohm, 3 ns, outlasts the join delay
xc3 CONVD_rc3 VSS cap_cmim w=14u l=14u $ 0.3 pf
xn5 CONVD CONVD_rc3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp5 CONVD CONVD_rc3 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn6a CONVN CONV0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xn6b CONVN CONVD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp6a CONVN_6 CONV0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xp6b CONVN CONVD CONVN_6 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xn7 CONVS CONVN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp7 CONVS CONVN VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit

* memory a sampling, rise delayed 10 ns for the digit
xn9 SDA_n8 SAMP_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp9 SDA_n8 SAMP_A VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xr8 SDA_n8 SDA_rc8 VSS rppd w=0.5u l=77u b=0 $ 40 kohm, 10 ns
xc8 SDA_rc8 VSS cap_cmim w=14u l=14u $ 0.3 pf
xn10 SDA SDA_rc8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp10 SDA SDA_rc8 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn11a SMPAB SAMP_A SMPAB_11 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xn11b SMPAB_11 SDA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xp11a SMPAB SAMP_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xp11b SMPAB SDA VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xn12 SMPA SMPAB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ bootstrap loads
xp12 SMPA SMPAB VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ bootstrap loads

* memory a join, opens 1.5 ns after the switches
xn14 SJA_n13 SMPA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp14 SJA_n13 SMPA VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xr13 SJA_n13 SJA_rc13 VSS rppd w=0.5u l=10u b=0 $ 5 kohm, 1.5 ns
xc13 SJA_rc13 VSS cap_cmim w=14u l=14u $ 0.3 pf
xn15 SJA SJA_rc13 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp15 SJA SJA_rc13 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn16a JRA SMPA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xn16b JRA SJA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp16a JRA_16 SMPA VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xp16b JRA SJA JRA_16 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xn17a KAN SMPA KAN_17 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xn17b KAN_17 SJA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xp17a KAN SMPA VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xp17b KAN SJA VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xn18a JNAI JRA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xn18b JNAI CONVS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp18a JNAI_18 JRA VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xp18b JNAI CONVS JNAI_18 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xn19a KA KAN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xn19b KA CONVS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp19a KA_19 KAN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xp19b KA CONVS KA_19 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xn20 JNAB JNAI VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ transmission gate load
xp20 JNAB JNAI VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ transmission gate load
xn21 JNA JNAB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ transmission gate load
xp21 JNA JNAB VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ transmission gate load

* memory a hold, break before make
xn23 HDA_n22 HOLD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp23 HDA_n22 HOLD_A VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xr22 HDA_n22 HDA_rc22 VSS rppd w=0.5u l=38u b=0 $ 20 kohm, 5 ns
xc22 HDA_rc22 VSS cap_cmim w=14u l=14u $ 0.3 pf
xn24 HDA HDA_rc22 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp24 HDA HDA_rc22 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn25a HNA HOLD_A HNA_25 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xn25b HNA_25 HDA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xp25a HNA HOLD_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xp25b HNA HDA VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xn26 HLDA HNA VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ transmission gate load
xp26 HLDA HNA VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ transmission gate load
xn27 HLDAB HLDA VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ transmission gate load
xp27 HLDAB HLDA VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ transmission gate load

* memory b sampling, rise delayed 10 ns for the digit
xn29 SDB_n28 SAMP_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp29 SDB_n28 SAMP_B VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xr28 SDB_n28 SDB_rc28 VSS rppd w=0.5u l=77u b=0 $ 40 kohm, 10 ns
xc28 SDB_rc28 VSS cap_cmim w=14u l=14u $ 0.3 pf
xn30 SDB SDB_rc28 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp30 SDB SDB_rc28 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn31a SMPBB SAMP_B SMPBB_31 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xn31b SMPBB_31 SDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xp31a SMPBB SAMP_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xp31b SMPBB SDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xn32 SMPB SMPBB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ bootstrap loads
xp32 SMPB SMPBB VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ bootstrap loads

* memory b join, opens 1.5 ns after the switches
xn34 SJB_n33 SMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp34 SJB_n33 SMPB VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xr33 SJB_n33 SJB_rc33 VSS rppd w=0.5u l=10u b=0 $ 5 kohm, 1.5 ns
xc33 SJB_rc33 VSS cap_cmim w=14u l=14u $ 0.3 pf
xn35 SJB SJB_rc33 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp35 SJB SJB_rc33 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn36a JRB SMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xn36b JRB SJB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp36a JRB_36 SMPB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xp36b JRB SJB JRB_36 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xn37a KBN SMPB KBN_37 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xn37b KBN_37 SJB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xp37a KBN SMPB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xp37b KBN SJB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xn38 JNBI JRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp38 JNBI JRB VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn39 KB KBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp39 KB KBN VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn40 JNBB JNBI VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ transmission gate load
xp40 JNBB JNBI VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ transmission gate load
xn41 JNB JNBB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ transmission gate load
xp41 JNB JNBB VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ transmission gate load

* memory b hold, break before make
xn43 HDB_n42 HOLD_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp43 HDB_n42 HOLD_B VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xr42 HDB_n42 HDB_rc42 VSS rppd w=0.5u l=38u b=0 $ 20 kohm, 5 ns
xc42 HDB_rc42 VSS cap_cmim w=14u l=14u $ 0.3 pf
xn44 HDB HDB_rc42 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp44 HDB HDB_rc42 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn45a HNB HOLD_B HNB_45 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xn45b HNB_45 HDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xp45a HNB HOLD_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xp45b HNB HDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xn46 HLDB HNB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ transmission gate load
xp46 HLDB HNB VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ transmission gate load
xn47 HLDBB HLDB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ transmission gate load
xp47 HLDBB HLDB VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ transmission gate load

* input steering, make before break
xn48a XN SMPA XN_48 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xn48b XN_48 CONV0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xp48a XN SMPA VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xp48b XN CONV0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xn49 X XN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp49 X XN VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn51 XD_n50 X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp51 XD_n50 X VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xr50 XD_n50 XD_rc50 VSS rppd w=0.5u l=10u b=0 $ 5 kohm, 1.5 ns
xc50 XD_rc50 VSS cap_cmim w=14u l=14u $ 0.3 pf
xn52 XD XD_rc50 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp52 XD XD_rc50 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ logic unit
xn53a INAN X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xn53b INAN XD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp53a INAN_53 X VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xp53b INAN XD INAN_53 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xn54 INA INAN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ steering gates
xp54 INA INAN VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ steering gates
xn55a INAB X INAB_55 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xn55b INAB_55 XD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, doubled
xp55a INAB X VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit
xp55b INAB XD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic unit

* residue replica, on while no memory is joined
xn56a REPLI KA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xn56b REPLI KB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic unit
xp56a REPLI_56 KA VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xp56b REPLI KB REPLI_56 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ series pair, doubled
xn57 REPLB REPLI VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ replica switch
xp57 REPLB REPLI VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ replica switch
xn58 REPL REPLB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u $ replica switch
xp58 REPL REPLB VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u $ replica switch

.ends phases
