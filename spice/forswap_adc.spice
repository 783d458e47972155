* Forswap coarse ADC: clock gate, track-and-hold, comparator array, ready logic and controller
.subckt forswap_adc VINP VINN VREFP VREFN CLK EN CODE0 CODE1 CODE2 CODE3 VALID FLASH VDD VSS

* CLOCK AND ENABLE
* The clock is gated while CLK is low, so EN never cuts a clock pulse short.
xenb ENI EN VDD VSS sg13g2_buf_2
xgate CKG CLK ENI VDD VSS sg13g2_lgcp_1
xckb CK CKG VDD VSS sg13g2_buf_8

* TRACK AND HOLD
xth VINP VINN CK ODD HAP HAN HBP HBN VDD VSS forswap_th

* COMPARATOR ARRAY AND LADDER
xarr CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 SA SB HAP HAN HBP HBN VREFP
+ VREFN ENI DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DN1 DN2 DN3 DN4 DN5
+ DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 VDD VSS forswap_array

* READY LOGIC AND DECISION BANKS
xrdy START KILL SELA ENI DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DN1 DN2
+ DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10
+ CK11 CK12 CK13 CK14 CK15 SA SB V1 V2 V3 V4 V5 V6 V7 V8 V9 V10 V11 V12 V13 V14 V15 GOA GOB BFL ENB
+ DONE BUSY VDD VSS forswap_ready
xbanka GOA ENB BFL DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 V1 V2 V3 V4 V5
+ V6 V7 V8 V9 V10 V11 V12 V13 V14 V15 DA1 DA2 DA3 DA4 DA5 DA6 DA7 DA8 DA9 DA10 DA11 DA12 DA13 DA14
+ DA15 RA1 RA2 RA3 RA4 RA5 RA6 RA7 RA8 RA9 RA10 RA11 RA12 RA13 RA14 RA15 MA VDD VSS forswap_bank
xbankb GOB ENB BFL DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 V1 V2 V3 V4 V5
+ V6 V7 V8 V9 V10 V11 V12 V13 V14 V15 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14
+ DB15 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15 MB VDD VSS forswap_bank

* CONTROLLER
* The co-simulated controller's library and delay come from the testbench
* (model forswap_ctrl_lib), because its path is the build's. Each vector is
* listed most significant bit first, as vlnggen orders the ports.
abr_in [RB15 RB14 RB13 RB12 RB11 RB10 RB9 RB8 RB7 RB6 RB5 RB4 RB3 RB2 RB1 DB15 DB14 DB13 DB12 DB11
+ DB10 DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 RA15 RA14 RA13 RA12 RA11 RA10 RA9 RA8 RA7 RA6 RA5 RA4 RA3
+ RA2 RA1 DA15 DA14 DA13 DA12 DA11 DA10 DA9 DA8 DA7 DA6 DA5 DA4 DA3 DA2 DA1 MB MA ENI CK] [i63 i62
+ i61 i60 i59 i58 i57 i56 i55 i54 i53 i52 i51 i50 i49 i48 i47 i46 i45 i44 i43 i42 i41 i40 i39 i38
+ i37 i36 i35 i34 i33 i32 i31 i30 i29 i28 i27 i26 i25 i24 i23 i22 i21 i20 i19 i18 i17 i16 i15 i14
+ i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] forswap_tobit
actrl [i63 i62 i61 i60 i59 i58 i57 i56 i55 i54 i53 i52 i51 i50 i49 i48 i47 i46 i45 i44 i43 i42 i41
+ i40 i39 i38 i37 i36 i35 i34 i33 i32 i31 i30 i29 i28 i27 i26 i25 i24 i23 i22 i21 i20 i19 i18 i17
+ i16 i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] [o9 o8 o7 o6 o5 o4 o3 o2 o1 o0]
+ forswap_ctrl_lib
abr_out [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9] [start_d kill_d sela_d odd_d code0_d code1_d code2_d code3_d
+ valid_d flash_d] forswap_toanalog
.model forswap_tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model forswap_toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* CONTROLLER OUTPUT BUFFERS
xob_start START start_d VDD VSS sg13g2_buf_2
xob_kill KILL kill_d VDD VSS sg13g2_buf_2
xob_sela SELA sela_d VDD VSS sg13g2_buf_4
xob_odd ODD odd_d VDD VSS sg13g2_buf_2
xob_code0 CODE0 code0_d VDD VSS sg13g2_buf_2
xob_code1 CODE1 code1_d VDD VSS sg13g2_buf_2
xob_code2 CODE2 code2_d VDD VSS sg13g2_buf_2
xob_code3 CODE3 code3_d VDD VSS sg13g2_buf_2
xob_valid VALID valid_d VDD VSS sg13g2_buf_2
xob_flash FLASH flash_d VDD VSS sg13g2_buf_2

* WIRE LOADS (estimated, dropped once drawn)
* Hold nodes run past fifteen comparators, about 150 um of metal 2 each.
cw_hap HAP VSS 30f
cw_han HAN VSS 30f
cw_hbp HBP VSS 30f
cw_hbn HBN VSS 30f
* Firing lines and decisions between the array and the ready logic, about 60 um each
cw_ck1 CK1 VSS 8f
cw_ck2 CK2 VSS 8f
cw_ck3 CK3 VSS 8f
cw_ck4 CK4 VSS 8f
cw_ck5 CK5 VSS 8f
cw_ck6 CK6 VSS 8f
cw_ck7 CK7 VSS 8f
cw_ck8 CK8 VSS 8f
cw_ck9 CK9 VSS 8f
cw_ck10 CK10 VSS 8f
cw_ck11 CK11 VSS 8f
cw_ck12 CK12 VSS 8f
cw_ck13 CK13 VSS 8f
cw_ck14 CK14 VSS 8f
cw_ck15 CK15 VSS 8f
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
* Channel select runs along the whole array
cw_sa SA VSS 40f
cw_sb SB VSS 40f
* Clock to the track-and-hold and the controller's interface
cw_ck CK VSS 20f
cw_odd ODD VSS 20f
cw_start START VSS 10f
cw_kill KILL VSS 10f
cw_sela SELA VSS 10f
.ends forswap_adc
