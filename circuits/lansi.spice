.subckt lansi VDDA VDDD VSS IIN IREF ITEST CLK SAMP_A SAMP_B HOLD_A HOLD_B CONV0 TEST_EN DIG_LO DIG_HI

* bias
* IBN2 is a spare 4 uA feed and stays open, where its cascoded source carries nothing
xbias VDDA VSS IREF VREF VCP VFB VFBC IBP1 IBP2 IBN1 IBN2 bias

* switch drives
xphases VDDA VDDD VSS CLK SAMP_A SAMP_B HOLD_A HOLD_B CONV0
+ SMPA SMPAB HLDA HLDAB JNA JNAB SMPB SMPBB HLDB HLDBB JNB JNBB INA INAB REPL REPLB LAT LATB phases

* memory pair and input steering
xmema VDDA VSS DA HIN RES VREF VCP VFB VFBC SMPA SMPAB HLDA HLDAB JNA JNAB si_memory
xmemb VDDA VSS DB HIN RES VREF VCP VFB VFBC SMPB SMPBB HLDB HLDBB JNB JNBB si_memory
xinput VDDA VSS IIN DA VFB VFBC INA INAB si_input

* stage
xdoubler VDDA VSS HIN RES CLO CHI TCN TPC DIG_LO DIG_HI REPL REPLB IBP1 IBN1 doubler
xcomplo VDDA VSS CLO LAT LATB DIG_LO DIGB_LO comparator
xcomphi VDDA VSS CHI LAT LATB DIG_HI DIGB_HI comparator
xtest VDDA VSS HIN TPC ITEST TEST_EN IBP2 testmirror

* wire loads
xcw_hin HIN VSS cparasitic c=15f
xcw_res RES VSS cparasitic c=15f
xcw_da DA VSS cparasitic c=5f
xcw_db DB VSS cparasitic c=5f
xcw_iin IIN VSS cparasitic c=10f
xcw_vref VREF VSS cparasitic c=10f
xcw_vcp VCP VSS cparasitic c=10f
xcw_lo DIG_LO VSS cparasitic c=5f
xcw_hi DIG_HI VSS cparasitic c=5f
xcw_test ITEST VSS cparasitic c=10f

.ends lansi
