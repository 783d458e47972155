* Forswap coarse ADC: clock gate, track-and-hold, comparator array, ready logic, decision banks and controller
.subckt forswap_adc VINP VINN VREFP VREFN CLK EN CODE0 CODE1 CODE2 CODE3 VALID FLASH VDD VSS

* CLOCK AND ENABLE
* The CK path is one nand2 and its driver. ENS, the enable at that gate,
* changes only while CLK is low, so EN never makes a runt pulse. The latch
* takes its clock through an and2 with EN, so nothing toggles in
* power-down, and its input comes through a delay cell: when EN rises
* while CLK is high, the latch has closed before the enable reaches it. EN
* falling while CLK is high cuts that pulse short, which is harmless
* because EN low resets every register.
xenb ENI EN VDD VSS sg13g2_buf_2
xenc CKE CLK EN VDD VSS sg13g2_and2_1
xend END ENI VDD VSS sg13g2_dlygate4sd1_1
xens ENS END CKE ENI VDD VSS sg13g2_dllrq_1
xgate CKG_N CLK ENS VDD VSS sg13g2_nand2_2
xckb CK CKG_N VDD VSS sg13g2_inv_8

* TRACK AND HOLD
xth VINP VINN CK ARM HAP HAN HBP HBN VDD VSS forswap_th

* COMPARATOR ARRAY AND LADDER
xarr CKA1 CKA2 CKA3 CKA4 CKA5 CKA6 CKA7 CKA8 CKA9 CKA10 CKA11 CKA12 CKA13 CKA14 CKA15 CKB1 CKB2 CKB3
+ CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15 HAP HAN HBP HBN VREFP VREFN ENI
+ DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8
+ DN9 DN10 DN11 DN12 DN13 DN14 DN15 VDD VSS forswap_array

* READY LOGIC
xrdy CK ARM ENI DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DN1 DN2 DN3 DN4
+ DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 CKA1 CKA2 CKA3 CKA4 CKA5 CKA6 CKA7 CKA8 CKA9
+ CKA10 CKA11 CKA12 CKA13 CKA14 CKA15 CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12
+ CKB13 CKB14 CKB15 GA GB CLRA CLRB BFL VDD VSS forswap_ready

* DECISION BANKS
xbanka GA CLRA BFL DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DN1 DN2 DN3 DN4
+ DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 PA1 PA2 PA3 PA4 PA5 PA6 PA7 PA8 PA9 PA10 PA11
+ PA12 PA13 PA14 PA15 NA1 NA2 NA3 NA4 NA5 NA6 NA7 NA8 NA9 NA10 NA11 NA12 NA13 NA14 NA15 MA RANA VDD
+ VSS forswap_bank
xbankb GB CLRB BFL DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DN1 DN2 DN3 DN4
+ DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PB8 PB9 PB10 PB11
+ PB12 PB13 PB14 PB15 NB1 NB2 NB3 NB4 NB5 NB6 NB7 NB8 NB9 NB10 NB11 NB12 NB13 NB14 NB15 MB RANB VDD
+ VSS forswap_bank

* CONTROLLER
* The co-simulated controller's library and delay come from the testbench
* (model forswap_ctrl_lib), because its path is the build's. vlnggen lists
* the narrow control vector {EN, CK} ahead of the 64-bit bank vector, each
* most significant bit first.
abr_in [ENI CK RANB MB NB15 NB14 NB13 NB12 NB11 NB10 NB9 NB8 NB7 NB6 NB5 NB4 NB3 NB2 NB1 PB15 PB14
+ PB13 PB12 PB11 PB10 PB9 PB8 PB7 PB6 PB5 PB4 PB3 PB2 PB1 RANA MA NA15 NA14 NA13 NA12 NA11 NA10 NA9
+ NA8 NA7 NA6 NA5 NA4 NA3 NA2 NA1 PA15 PA14 PA13 PA12 PA11 PA10 PA9 PA8 PA7 PA6 PA5 PA4 PA3 PA2 PA1]
+ [i65 i64 i63 i62 i61 i60 i59 i58 i57 i56 i55 i54 i53 i52 i51 i50 i49 i48 i47 i46 i45 i44 i43 i42
+ i41 i40 i39 i38 i37 i36 i35 i34 i33 i32 i31 i30 i29 i28 i27 i26 i25 i24 i23 i22 i21 i20 i19 i18
+ i17 i16 i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] forswap_tobit
actrl [i65 i64 i63 i62 i61 i60 i59 i58 i57 i56 i55 i54 i53 i52 i51 i50 i49 i48 i47 i46 i45 i44 i43
+ i42 i41 i40 i39 i38 i37 i36 i35 i34 i33 i32 i31 i30 i29 i28 i27 i26 i25 i24 i23 i22 i21 i20 i19
+ i18 i17 i16 i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] [o6 o5 o4 o3 o2 o1 o0]
+ forswap_ctrl_lib
abr_out [o0 o1 o2 o3 o4 o5 o6] [odd_d code0_d code1_d code2_d code3_d valid_d flash_d] forswap_toanalog
.model forswap_tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model forswap_toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* CONTROLLER OUTPUT BUFFERS
xob_odd ODD odd_d VDD VSS sg13g2_buf_2
xob_code0 CODE0 code0_d VDD VSS sg13g2_buf_2
xob_code1 CODE1 code1_d VDD VSS sg13g2_buf_2
xob_code2 CODE2 code2_d VDD VSS sg13g2_buf_2
xob_code3 CODE3 code3_d VDD VSS sg13g2_buf_2
xob_valid VALID valid_d VDD VSS sg13g2_buf_2
xob_flash FLASH flash_d VDD VSS sg13g2_buf_2

* WIRE LOADS (estimated, dropped once drawn)
* Fire lines and decisions between the array and the ready logic, about 60 um each
cw_cka1 CKA1 VSS 8f
cw_ckb1 CKB1 VSS 8f
cw_cka2 CKA2 VSS 8f
cw_ckb2 CKB2 VSS 8f
cw_cka3 CKA3 VSS 8f
cw_ckb3 CKB3 VSS 8f
cw_cka4 CKA4 VSS 8f
cw_ckb4 CKB4 VSS 8f
cw_cka5 CKA5 VSS 8f
cw_ckb5 CKB5 VSS 8f
cw_cka6 CKA6 VSS 8f
cw_ckb6 CKB6 VSS 8f
cw_cka7 CKA7 VSS 8f
cw_ckb7 CKB7 VSS 8f
cw_cka8 CKA8 VSS 8f
cw_ckb8 CKB8 VSS 8f
cw_cka9 CKA9 VSS 8f
cw_ckb9 CKB9 VSS 8f
cw_cka10 CKA10 VSS 8f
cw_ckb10 CKB10 VSS 8f
cw_cka11 CKA11 VSS 8f
cw_ckb11 CKB11 VSS 8f
cw_cka12 CKA12 VSS 8f
cw_ckb12 CKB12 VSS 8f
cw_cka13 CKA13 VSS 8f
cw_ckb13 CKB13 VSS 8f
cw_cka14 CKA14 VSS 8f
cw_ckb14 CKB14 VSS 8f
cw_cka15 CKA15 VSS 8f
cw_ckb15 CKB15 VSS 8f
cw_dp1 DP1 VSS 8f
cw_dn1 DN1 VSS 8f
cw_dp2 DP2 VSS 8f
cw_dn2 DN2 VSS 8f
cw_dp3 DP3 VSS 8f
cw_dn3 DN3 VSS 8f
cw_dp4 DP4 VSS 8f
cw_dn4 DN4 VSS 8f
cw_dp5 DP5 VSS 8f
cw_dn5 DN5 VSS 8f
cw_dp6 DP6 VSS 8f
cw_dn6 DN6 VSS 8f
cw_dp7 DP7 VSS 8f
cw_dn7 DN7 VSS 8f
cw_dp8 DP8 VSS 8f
cw_dn8 DN8 VSS 8f
cw_dp9 DP9 VSS 8f
cw_dn9 DN9 VSS 8f
cw_dp10 DP10 VSS 8f
cw_dn10 DN10 VSS 8f
cw_dp11 DP11 VSS 8f
cw_dn11 DN11 VSS 8f
cw_dp12 DP12 VSS 8f
cw_dn12 DN12 VSS 8f
cw_dp13 DP13 VSS 8f
cw_dn13 DN13 VSS 8f
cw_dp14 DP14 VSS 8f
cw_dn14 DN14 VSS 8f
cw_dp15 DP15 VSS 8f
cw_dn15 DN15 VSS 8f
* Clock to the track-and-hold, the ready logic and the controller's interface
cw_ck CK VSS 20f
cw_arm ARM VSS 20f
cw_odd ODD VSS 20f
.ends forswap_adc
