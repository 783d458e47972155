v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=CKA}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=CKB}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=HAP}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=HAN}
C {ipin.sym} -400 -1040 0 0 {name=p5 lab=HBP}
C {ipin.sym} -400 -1000 0 0 {name=p6 lab=HBN}
C {ipin.sym} -400 -960 0 0 {name=p7 lab=RP}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=RN}
C {opin.sym} -400 -880 0 0 {name=p9 lab=DP}
C {opin.sym} -400 -840 0 0 {name=p10 lab=DN}
C {opin.sym} -400 -800 0 0 {name=p11 lab=VALID}
C {iopin.sym} -400 -760 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -720 0 0 {name=p13 lab=VSS}
C {code_shown.sym} -400 -500 0 0 {name=PARAMS only_toplevel=false value=".param wstrong=8u
.param ngstrong=2
.param wweak=32u
.param ngweak=4
.param lin=0.5u
.param wtail=5u
.param ltail=0.13u
.param wtailw=8u
.param wdstrong=8u
.param wdweak=24u
.param wkp=2u
.param wkn=1u
.param wlatn=8u
.param nglatn=2
.param wlatp=4u
.param llat=0.2u
.param wrx=3u
.param wrl=2u
.param weq=1u
.param wop=1u
.param won=4u
.param lon=0.2u
.param wvp=0.3u
.param wvn=4u
.param lvn=0.2u"}
T {sizes by position: the array sets these for each comparator, the defaults are comparators 1 and 15} -400 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1200 0 0 {name=MA1 l=\{lin\} w=\{wstrong\} ng=\{ngstrong\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngstrong/2-1)*(wstrong/ngstrong)*0.38u+2*(wstrong/ngstrong)*0.34u\} ad=\{ngstrong/2*(wstrong/ngstrong)*0.38u\} ps=\{(ngstrong/2-1)*2*((wstrong/ngstrong)+0.38u)+2*((wstrong/ngstrong)+2*0.34u)\} pd=\{ngstrong*((wstrong/ngstrong)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -1230 0 1 {name=l0_0 sig_type=std_logic lab=XNA}
C {lab_pin.sym} -20 -1200 0 0 {name=l0_1 sig_type=std_logic lab=HAP}
C {lab_pin.sym} 20 -1170 0 1 {name=l0_2 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 20 -1200 0 1 {name=l0_3 sig_type=std_logic lab=VSS}
T {strong pair 8u/0.5u: its current is held to about the weak pair's by MTA1} 50 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1200 0 0 {name=MA2 l=\{lin\} w=\{wstrong\} ng=\{ngstrong\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngstrong/2-1)*(wstrong/ngstrong)*0.38u+2*(wstrong/ngstrong)*0.34u\} ad=\{ngstrong/2*(wstrong/ngstrong)*0.38u\} ps=\{(ngstrong/2-1)*2*((wstrong/ngstrong)+0.38u)+2*((wstrong/ngstrong)+2*0.34u)\} pd=\{ngstrong*((wstrong/ngstrong)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -1230 0 1 {name=l1_0 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 380 -1200 0 0 {name=l1_1 sig_type=std_logic lab=RP}
C {lab_pin.sym} 420 -1170 0 1 {name=l1_2 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 420 -1200 0 1 {name=l1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1200 0 0 {name=MA3 l=\{lin\} w=\{wweak\} ng=\{ngweak\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngweak/2-1)*(wweak/ngweak)*0.38u+2*(wweak/ngweak)*0.34u\} ad=\{ngweak/2*(wweak/ngweak)*0.38u\} ps=\{(ngweak/2-1)*2*((wweak/ngweak)+0.38u)+2*((wweak/ngweak)+2*0.34u)\} pd=\{ngweak*((wweak/ngweak)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -1230 0 1 {name=l2_0 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 780 -1200 0 0 {name=l2_1 sig_type=std_logic lab=HAN}
C {lab_pin.sym} 820 -1170 0 1 {name=l2_2 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 820 -1200 0 1 {name=l2_3 sig_type=std_logic lab=VSS}
T {weak pair, width by position (wweak, 4 fingers), 0.5u for speed and half the channel charge} 850 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1200 0 0 {name=MA4 l=\{lin\} w=\{wweak\} ng=\{ngweak\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngweak/2-1)*(wweak/ngweak)*0.38u+2*(wweak/ngweak)*0.34u\} ad=\{ngweak/2*(wweak/ngweak)*0.38u\} ps=\{(ngweak/2-1)*2*((wweak/ngweak)+0.38u)+2*((wweak/ngweak)+2*0.34u)\} pd=\{ngweak*((wweak/ngweak)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -1230 0 1 {name=l3_0 sig_type=std_logic lab=XNA}
C {lab_pin.sym} 1180 -1200 0 0 {name=l3_1 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1220 -1170 0 1 {name=l3_2 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 1220 -1200 0 1 {name=l3_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1200 0 0 {name=MTA1 l=\{ltail\} w=\{wtail\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wtail*0.34u\} ad=\{wtail*0.34u\} ps=\{2*(wtail+0.34u)\} pd=\{2*(wtail+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -1230 0 1 {name=l4_0 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 1580 -1200 0 0 {name=l4_1 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1620 -1170 0 1 {name=l4_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -1200 0 1 {name=l4_3 sig_type=std_logic lab=VSS}
T {strong tail: a switch sized by position, whose resistance limits the strong pair's current} 1650 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1200 0 0 {name=MTA2 l=0.13u w=\{wtailw\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wtailw*0.34u\} ad=\{wtailw*0.34u\} ps=\{2*(wtailw+0.34u)\} pd=\{2*(wtailw+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -1230 0 1 {name=l5_0 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 1980 -1200 0 0 {name=l5_1 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2020 -1170 0 1 {name=l5_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -1200 0 1 {name=l5_3 sig_type=std_logic lab=VSS}
T {weak tail: a switch, the weak pair's source stays within 0.1 V of ground} 2050 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1200 0 0 {name=MLA1 l=\{llat\} w=\{wlatn\} ng=\{nglatn\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(nglatn/2-1)*(wlatn/nglatn)*0.38u+2*(wlatn/nglatn)*0.34u\} ad=\{nglatn/2*(wlatn/nglatn)*0.38u\} ps=\{(nglatn/2-1)*2*((wlatn/nglatn)+0.38u)+2*((wlatn/nglatn)+2*0.34u)\} pd=\{nglatn*((wlatn/nglatn)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -1230 0 1 {name=l6_0 sig_type=std_logic lab=LNA}
C {lab_pin.sym} 2380 -1200 0 0 {name=l6_1 sig_type=std_logic lab=LPA}
C {lab_pin.sym} 2420 -1170 0 1 {name=l6_2 sig_type=std_logic lab=XNA}
C {lab_pin.sym} 2420 -1200 0 1 {name=l6_3 sig_type=std_logic lab=VSS}
T {latch NMOS 8u/0.2u in two 4u fingers for the latch's share of the offset, PMOS 4u/0.2u for regeneration at ss_hot} 2450 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -1200 0 0 {name=MLA2 l=\{llat\} w=\{wlatn\} ng=\{nglatn\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(nglatn/2-1)*(wlatn/nglatn)*0.38u+2*(wlatn/nglatn)*0.34u\} ad=\{nglatn/2*(wlatn/nglatn)*0.38u\} ps=\{(nglatn/2-1)*2*((wlatn/nglatn)+0.38u)+2*((wlatn/nglatn)+2*0.34u)\} pd=\{nglatn*((wlatn/nglatn)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -1230 0 1 {name=l7_0 sig_type=std_logic lab=LPA}
C {lab_pin.sym} 2780 -1200 0 0 {name=l7_1 sig_type=std_logic lab=LNA}
C {lab_pin.sym} 2820 -1170 0 1 {name=l7_2 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 2820 -1200 0 1 {name=l7_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -980 0 0 {name=MLA3 l=\{llat\} w=\{wlatp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wlatp*0.34u\} ad=\{wlatp*0.34u\} ps=\{2*(wlatp+0.34u)\} pd=\{2*(wlatp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -1010 0 1 {name=l8_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -980 0 0 {name=l8_1 sig_type=std_logic lab=LPA}
C {lab_pin.sym} 20 -950 0 1 {name=l8_2 sig_type=std_logic lab=LNA}
C {lab_pin.sym} 20 -980 0 1 {name=l8_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -980 0 0 {name=MLA4 l=\{llat\} w=\{wlatp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wlatp*0.34u\} ad=\{wlatp*0.34u\} ps=\{2*(wlatp+0.34u)\} pd=\{2*(wlatp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -1010 0 1 {name=l9_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -980 0 0 {name=l9_1 sig_type=std_logic lab=LNA}
C {lab_pin.sym} 420 -950 0 1 {name=l9_2 sig_type=std_logic lab=LPA}
C {lab_pin.sym} 420 -980 0 1 {name=l9_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -980 0 0 {name=MRA1 l=0.13u w=\{wrx\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wrx*0.34u\} ad=\{wrx*0.34u\} ps=\{2*(wrx+0.34u)\} pd=\{2*(wrx+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -1010 0 1 {name=l10_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -980 0 0 {name=l10_1 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 820 -950 0 1 {name=l10_2 sig_type=std_logic lab=XNA}
C {lab_pin.sym} 820 -980 0 1 {name=l10_3 sig_type=std_logic lab=VDD}
T {3u on the drains, 2u on the latch: reset on the channel's own fire line, no NOR in the path} 850 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -980 0 0 {name=MRA2 l=0.13u w=\{wrx\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wrx*0.34u\} ad=\{wrx*0.34u\} ps=\{2*(wrx+0.34u)\} pd=\{2*(wrx+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -1010 0 1 {name=l11_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -980 0 0 {name=l11_1 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1220 -950 0 1 {name=l11_2 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 1220 -980 0 1 {name=l11_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -980 0 0 {name=MRA3 l=0.13u w=\{wrl\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wrl*0.34u\} ad=\{wrl*0.34u\} ps=\{2*(wrl+0.34u)\} pd=\{2*(wrl+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -1010 0 1 {name=l12_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -980 0 0 {name=l12_1 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1620 -950 0 1 {name=l12_2 sig_type=std_logic lab=LNA}
C {lab_pin.sym} 1620 -980 0 1 {name=l12_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -980 0 0 {name=MRA4 l=0.13u w=\{wrl\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wrl*0.34u\} ad=\{wrl*0.34u\} ps=\{2*(wrl+0.34u)\} pd=\{2*(wrl+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -1010 0 1 {name=l13_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -980 0 0 {name=l13_1 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2020 -950 0 1 {name=l13_2 sig_type=std_logic lab=LPA}
C {lab_pin.sym} 2020 -980 0 1 {name=l13_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -980 0 0 {name=MKA1 l=0.13u w=\{wkp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wkp*0.34u\} ad=\{wkp*0.34u\} ps=\{2*(wkp+0.34u)\} pd=\{2*(wkp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -1010 0 1 {name=l14_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -980 0 0 {name=l14_1 sig_type=std_logic lab=XNA}
C {lab_pin.sym} 2420 -950 0 1 {name=l14_2 sig_type=std_logic lab=CNA}
C {lab_pin.sym} 2420 -980 0 1 {name=l14_3 sig_type=std_logic lab=VDD}
T {2u/1u inverter on each drain node: drives the dummies as the drain falls} 2450 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -980 0 0 {name=MKA2 l=0.13u w=\{wkn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wkn*0.34u\} ad=\{wkn*0.34u\} ps=\{2*(wkn+0.34u)\} pd=\{2*(wkn+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -1010 0 1 {name=l15_0 sig_type=std_logic lab=CNA}
C {lab_pin.sym} 2780 -980 0 0 {name=l15_1 sig_type=std_logic lab=XNA}
C {lab_pin.sym} 2820 -950 0 1 {name=l15_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -980 0 1 {name=l15_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -760 0 0 {name=MKA3 l=0.13u w=\{wkp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wkp*0.34u\} ad=\{wkp*0.34u\} ps=\{2*(wkp+0.34u)\} pd=\{2*(wkp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -790 0 1 {name=l16_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -760 0 0 {name=l16_1 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 20 -730 0 1 {name=l16_2 sig_type=std_logic lab=CPA}
C {lab_pin.sym} 20 -760 0 1 {name=l16_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -760 0 0 {name=MKA4 l=0.13u w=\{wkn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wkn*0.34u\} ad=\{wkn*0.34u\} ps=\{2*(wkn+0.34u)\} pd=\{2*(wkn+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -790 0 1 {name=l17_0 sig_type=std_logic lab=CPA}
C {lab_pin.sym} 380 -760 0 0 {name=l17_1 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 420 -730 0 1 {name=l17_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -760 0 1 {name=l17_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -760 0 0 {name=MCA1 l=\{lin\} w=\{wdstrong\} ng=\{ngstrong\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngstrong/2-1)*(wdstrong/ngstrong)*0.38u+2*(wdstrong/ngstrong)*0.34u\} ad=\{ngstrong/2*(wdstrong/ngstrong)*0.38u\} ps=\{(ngstrong/2-1)*2*((wdstrong/ngstrong)+0.38u)+2*((wdstrong/ngstrong)+2*0.34u)\} pd=\{ngstrong*((wdstrong/ngstrong)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -790 0 1 {name=l18_0 sig_type=std_logic lab=CNA}
C {lab_pin.sym} 780 -760 0 0 {name=l18_1 sig_type=std_logic lab=HAP}
C {lab_pin.sym} 820 -730 0 1 {name=l18_2 sig_type=std_logic lab=CNA}
C {lab_pin.sym} 820 -760 0 1 {name=l18_3 sig_type=std_logic lab=VSS}
T {dummies as large as their input (weak side three quarters): return the channel charge the inputs draw} 850 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -760 0 0 {name=MCA2 l=\{lin\} w=\{wdstrong\} ng=\{ngstrong\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngstrong/2-1)*(wdstrong/ngstrong)*0.38u+2*(wdstrong/ngstrong)*0.34u\} ad=\{ngstrong/2*(wdstrong/ngstrong)*0.38u\} ps=\{(ngstrong/2-1)*2*((wdstrong/ngstrong)+0.38u)+2*((wdstrong/ngstrong)+2*0.34u)\} pd=\{ngstrong*((wdstrong/ngstrong)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -790 0 1 {name=l19_0 sig_type=std_logic lab=CPA}
C {lab_pin.sym} 1180 -760 0 0 {name=l19_1 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1220 -730 0 1 {name=l19_2 sig_type=std_logic lab=CPA}
C {lab_pin.sym} 1220 -760 0 1 {name=l19_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -760 0 0 {name=MCA3 l=\{lin\} w=\{wdweak\} ng=\{ngweak\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngweak/2-1)*(wdweak/ngweak)*0.38u+2*(wdweak/ngweak)*0.34u\} ad=\{ngweak/2*(wdweak/ngweak)*0.38u\} ps=\{(ngweak/2-1)*2*((wdweak/ngweak)+0.38u)+2*((wdweak/ngweak)+2*0.34u)\} pd=\{ngweak*((wdweak/ngweak)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -790 0 1 {name=l20_0 sig_type=std_logic lab=CPA}
C {lab_pin.sym} 1580 -760 0 0 {name=l20_1 sig_type=std_logic lab=HAN}
C {lab_pin.sym} 1620 -730 0 1 {name=l20_2 sig_type=std_logic lab=CPA}
C {lab_pin.sym} 1620 -760 0 1 {name=l20_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -760 0 0 {name=MCA4 l=\{lin\} w=\{wdweak\} ng=\{ngweak\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngweak/2-1)*(wdweak/ngweak)*0.38u+2*(wdweak/ngweak)*0.34u\} ad=\{ngweak/2*(wdweak/ngweak)*0.38u\} ps=\{(ngweak/2-1)*2*((wdweak/ngweak)+0.38u)+2*((wdweak/ngweak)+2*0.34u)\} pd=\{ngweak*((wdweak/ngweak)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -790 0 1 {name=l21_0 sig_type=std_logic lab=CNA}
C {lab_pin.sym} 1980 -760 0 0 {name=l21_1 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2020 -730 0 1 {name=l21_2 sig_type=std_logic lab=CNA}
C {lab_pin.sym} 2020 -760 0 1 {name=l21_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -760 0 0 {name=MEA1 l=0.13u w=\{weq\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{weq*0.34u\} ad=\{weq*0.34u\} ps=\{2*(weq+0.34u)\} pd=\{2*(weq+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -790 0 1 {name=l22_0 sig_type=std_logic lab=LPA}
C {lab_pin.sym} 2380 -760 0 0 {name=l22_1 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2420 -730 0 1 {name=l22_2 sig_type=std_logic lab=LNA}
C {lab_pin.sym} 2420 -760 0 1 {name=l22_3 sig_type=std_logic lab=VDD}
T {equalizers: no decision is carried into the next firing} 2450 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -760 0 0 {name=MEA2 l=0.13u w=\{weq\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{weq*0.34u\} ad=\{weq*0.34u\} ps=\{2*(weq+0.34u)\} pd=\{2*(weq+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -790 0 1 {name=l23_0 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 2780 -760 0 0 {name=l23_1 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2820 -730 0 1 {name=l23_2 sig_type=std_logic lab=XNA}
C {lab_pin.sym} 2820 -760 0 1 {name=l23_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -540 0 0 {name=MB1 l=\{lin\} w=\{wstrong\} ng=\{ngstrong\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngstrong/2-1)*(wstrong/ngstrong)*0.38u+2*(wstrong/ngstrong)*0.34u\} ad=\{ngstrong/2*(wstrong/ngstrong)*0.38u\} ps=\{(ngstrong/2-1)*2*((wstrong/ngstrong)+0.38u)+2*((wstrong/ngstrong)+2*0.34u)\} pd=\{ngstrong*((wstrong/ngstrong)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -570 0 1 {name=l24_0 sig_type=std_logic lab=XNB}
C {lab_pin.sym} -20 -540 0 0 {name=l24_1 sig_type=std_logic lab=HBP}
C {lab_pin.sym} 20 -510 0 1 {name=l24_2 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 20 -540 0 1 {name=l24_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -540 0 0 {name=MB2 l=\{lin\} w=\{wstrong\} ng=\{ngstrong\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngstrong/2-1)*(wstrong/ngstrong)*0.38u+2*(wstrong/ngstrong)*0.34u\} ad=\{ngstrong/2*(wstrong/ngstrong)*0.38u\} ps=\{(ngstrong/2-1)*2*((wstrong/ngstrong)+0.38u)+2*((wstrong/ngstrong)+2*0.34u)\} pd=\{ngstrong*((wstrong/ngstrong)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -570 0 1 {name=l25_0 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 380 -540 0 0 {name=l25_1 sig_type=std_logic lab=RP}
C {lab_pin.sym} 420 -510 0 1 {name=l25_2 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 420 -540 0 1 {name=l25_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -540 0 0 {name=MB3 l=\{lin\} w=\{wweak\} ng=\{ngweak\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngweak/2-1)*(wweak/ngweak)*0.38u+2*(wweak/ngweak)*0.34u\} ad=\{ngweak/2*(wweak/ngweak)*0.38u\} ps=\{(ngweak/2-1)*2*((wweak/ngweak)+0.38u)+2*((wweak/ngweak)+2*0.34u)\} pd=\{ngweak*((wweak/ngweak)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -570 0 1 {name=l26_0 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 780 -540 0 0 {name=l26_1 sig_type=std_logic lab=HBN}
C {lab_pin.sym} 820 -510 0 1 {name=l26_2 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 820 -540 0 1 {name=l26_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -540 0 0 {name=MB4 l=\{lin\} w=\{wweak\} ng=\{ngweak\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngweak/2-1)*(wweak/ngweak)*0.38u+2*(wweak/ngweak)*0.34u\} ad=\{ngweak/2*(wweak/ngweak)*0.38u\} ps=\{(ngweak/2-1)*2*((wweak/ngweak)+0.38u)+2*((wweak/ngweak)+2*0.34u)\} pd=\{ngweak*((wweak/ngweak)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -570 0 1 {name=l27_0 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 1180 -540 0 0 {name=l27_1 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1220 -510 0 1 {name=l27_2 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1220 -540 0 1 {name=l27_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -540 0 0 {name=MTB1 l=\{ltail\} w=\{wtail\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wtail*0.34u\} ad=\{wtail*0.34u\} ps=\{2*(wtail+0.34u)\} pd=\{2*(wtail+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -570 0 1 {name=l28_0 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1580 -540 0 0 {name=l28_1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1620 -510 0 1 {name=l28_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -540 0 1 {name=l28_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -540 0 0 {name=MTB2 l=0.13u w=\{wtailw\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wtailw*0.34u\} ad=\{wtailw*0.34u\} ps=\{2*(wtailw+0.34u)\} pd=\{2*(wtailw+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -570 0 1 {name=l29_0 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1980 -540 0 0 {name=l29_1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2020 -510 0 1 {name=l29_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -540 0 1 {name=l29_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -540 0 0 {name=MLB1 l=\{llat\} w=\{wlatn\} ng=\{nglatn\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(nglatn/2-1)*(wlatn/nglatn)*0.38u+2*(wlatn/nglatn)*0.34u\} ad=\{nglatn/2*(wlatn/nglatn)*0.38u\} ps=\{(nglatn/2-1)*2*((wlatn/nglatn)+0.38u)+2*((wlatn/nglatn)+2*0.34u)\} pd=\{nglatn*((wlatn/nglatn)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -570 0 1 {name=l30_0 sig_type=std_logic lab=LNB}
C {lab_pin.sym} 2380 -540 0 0 {name=l30_1 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 2420 -510 0 1 {name=l30_2 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 2420 -540 0 1 {name=l30_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -540 0 0 {name=MLB2 l=\{llat\} w=\{wlatn\} ng=\{nglatn\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(nglatn/2-1)*(wlatn/nglatn)*0.38u+2*(wlatn/nglatn)*0.34u\} ad=\{nglatn/2*(wlatn/nglatn)*0.38u\} ps=\{(nglatn/2-1)*2*((wlatn/nglatn)+0.38u)+2*((wlatn/nglatn)+2*0.34u)\} pd=\{nglatn*((wlatn/nglatn)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -570 0 1 {name=l31_0 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 2780 -540 0 0 {name=l31_1 sig_type=std_logic lab=LNB}
C {lab_pin.sym} 2820 -510 0 1 {name=l31_2 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 2820 -540 0 1 {name=l31_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MLB3 l=\{llat\} w=\{wlatp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wlatp*0.34u\} ad=\{wlatp*0.34u\} ps=\{2*(wlatp+0.34u)\} pd=\{2*(wlatp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -350 0 1 {name=l32_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -320 0 0 {name=l32_1 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 20 -290 0 1 {name=l32_2 sig_type=std_logic lab=LNB}
C {lab_pin.sym} 20 -320 0 1 {name=l32_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 0 {name=MLB4 l=\{llat\} w=\{wlatp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wlatp*0.34u\} ad=\{wlatp*0.34u\} ps=\{2*(wlatp+0.34u)\} pd=\{2*(wlatp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -350 0 1 {name=l33_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -320 0 0 {name=l33_1 sig_type=std_logic lab=LNB}
C {lab_pin.sym} 420 -290 0 1 {name=l33_2 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 420 -320 0 1 {name=l33_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=MRB1 l=0.13u w=\{wrx\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wrx*0.34u\} ad=\{wrx*0.34u\} ps=\{2*(wrx+0.34u)\} pd=\{2*(wrx+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -350 0 1 {name=l34_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -320 0 0 {name=l34_1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 820 -290 0 1 {name=l34_2 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 820 -320 0 1 {name=l34_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -320 0 0 {name=MRB2 l=0.13u w=\{wrx\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wrx*0.34u\} ad=\{wrx*0.34u\} ps=\{2*(wrx+0.34u)\} pd=\{2*(wrx+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -350 0 1 {name=l35_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -320 0 0 {name=l35_1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1220 -290 0 1 {name=l35_2 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 1220 -320 0 1 {name=l35_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -320 0 0 {name=MRB3 l=0.13u w=\{wrl\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wrl*0.34u\} ad=\{wrl*0.34u\} ps=\{2*(wrl+0.34u)\} pd=\{2*(wrl+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -350 0 1 {name=l36_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -320 0 0 {name=l36_1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1620 -290 0 1 {name=l36_2 sig_type=std_logic lab=LNB}
C {lab_pin.sym} 1620 -320 0 1 {name=l36_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -320 0 0 {name=MRB4 l=0.13u w=\{wrl\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wrl*0.34u\} ad=\{wrl*0.34u\} ps=\{2*(wrl+0.34u)\} pd=\{2*(wrl+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -350 0 1 {name=l37_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -320 0 0 {name=l37_1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2020 -290 0 1 {name=l37_2 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 2020 -320 0 1 {name=l37_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -320 0 0 {name=MKB1 l=0.13u w=\{wkp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wkp*0.34u\} ad=\{wkp*0.34u\} ps=\{2*(wkp+0.34u)\} pd=\{2*(wkp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -350 0 1 {name=l38_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -320 0 0 {name=l38_1 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 2420 -290 0 1 {name=l38_2 sig_type=std_logic lab=CNB}
C {lab_pin.sym} 2420 -320 0 1 {name=l38_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -320 0 0 {name=MKB2 l=0.13u w=\{wkn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wkn*0.34u\} ad=\{wkn*0.34u\} ps=\{2*(wkn+0.34u)\} pd=\{2*(wkn+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -350 0 1 {name=l39_0 sig_type=std_logic lab=CNB}
C {lab_pin.sym} 2780 -320 0 0 {name=l39_1 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 2820 -290 0 1 {name=l39_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -320 0 1 {name=l39_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MKB3 l=0.13u w=\{wkp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wkp*0.34u\} ad=\{wkp*0.34u\} ps=\{2*(wkp+0.34u)\} pd=\{2*(wkp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=l40_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l40_1 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 20 -70 0 1 {name=l40_2 sig_type=std_logic lab=CPB}
C {lab_pin.sym} 20 -100 0 1 {name=l40_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MKB4 l=0.13u w=\{wkn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wkn*0.34u\} ad=\{wkn*0.34u\} ps=\{2*(wkn+0.34u)\} pd=\{2*(wkn+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -130 0 1 {name=l41_0 sig_type=std_logic lab=CPB}
C {lab_pin.sym} 380 -100 0 0 {name=l41_1 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 420 -70 0 1 {name=l41_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l41_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MCB1 l=\{lin\} w=\{wdstrong\} ng=\{ngstrong\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngstrong/2-1)*(wdstrong/ngstrong)*0.38u+2*(wdstrong/ngstrong)*0.34u\} ad=\{ngstrong/2*(wdstrong/ngstrong)*0.38u\} ps=\{(ngstrong/2-1)*2*((wdstrong/ngstrong)+0.38u)+2*((wdstrong/ngstrong)+2*0.34u)\} pd=\{ngstrong*((wdstrong/ngstrong)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -130 0 1 {name=l42_0 sig_type=std_logic lab=CNB}
C {lab_pin.sym} 780 -100 0 0 {name=l42_1 sig_type=std_logic lab=HBP}
C {lab_pin.sym} 820 -70 0 1 {name=l42_2 sig_type=std_logic lab=CNB}
C {lab_pin.sym} 820 -100 0 1 {name=l42_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MCB2 l=\{lin\} w=\{wdstrong\} ng=\{ngstrong\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngstrong/2-1)*(wdstrong/ngstrong)*0.38u+2*(wdstrong/ngstrong)*0.34u\} ad=\{ngstrong/2*(wdstrong/ngstrong)*0.38u\} ps=\{(ngstrong/2-1)*2*((wdstrong/ngstrong)+0.38u)+2*((wdstrong/ngstrong)+2*0.34u)\} pd=\{ngstrong*((wdstrong/ngstrong)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -130 0 1 {name=l43_0 sig_type=std_logic lab=CPB}
C {lab_pin.sym} 1180 -100 0 0 {name=l43_1 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1220 -70 0 1 {name=l43_2 sig_type=std_logic lab=CPB}
C {lab_pin.sym} 1220 -100 0 1 {name=l43_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MCB3 l=\{lin\} w=\{wdweak\} ng=\{ngweak\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngweak/2-1)*(wdweak/ngweak)*0.38u+2*(wdweak/ngweak)*0.34u\} ad=\{ngweak/2*(wdweak/ngweak)*0.38u\} ps=\{(ngweak/2-1)*2*((wdweak/ngweak)+0.38u)+2*((wdweak/ngweak)+2*0.34u)\} pd=\{ngweak*((wdweak/ngweak)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -130 0 1 {name=l44_0 sig_type=std_logic lab=CPB}
C {lab_pin.sym} 1580 -100 0 0 {name=l44_1 sig_type=std_logic lab=HBN}
C {lab_pin.sym} 1620 -70 0 1 {name=l44_2 sig_type=std_logic lab=CPB}
C {lab_pin.sym} 1620 -100 0 1 {name=l44_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MCB4 l=\{lin\} w=\{wdweak\} ng=\{ngweak\} m=1 model=sg13_lv_nmos spiceprefix=X as=\{(ngweak/2-1)*(wdweak/ngweak)*0.38u+2*(wdweak/ngweak)*0.34u\} ad=\{ngweak/2*(wdweak/ngweak)*0.38u\} ps=\{(ngweak/2-1)*2*((wdweak/ngweak)+0.38u)+2*((wdweak/ngweak)+2*0.34u)\} pd=\{ngweak*((wdweak/ngweak)+0.38u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -130 0 1 {name=l45_0 sig_type=std_logic lab=CNB}
C {lab_pin.sym} 1980 -100 0 0 {name=l45_1 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2020 -70 0 1 {name=l45_2 sig_type=std_logic lab=CNB}
C {lab_pin.sym} 2020 -100 0 1 {name=l45_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MEB1 l=0.13u w=\{weq\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{weq*0.34u\} ad=\{weq*0.34u\} ps=\{2*(weq+0.34u)\} pd=\{2*(weq+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -130 0 1 {name=l46_0 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 2380 -100 0 0 {name=l46_1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2420 -70 0 1 {name=l46_2 sig_type=std_logic lab=LNB}
C {lab_pin.sym} 2420 -100 0 1 {name=l46_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MEB2 l=0.13u w=\{weq\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{weq*0.34u\} ad=\{weq*0.34u\} ps=\{2*(weq+0.34u)\} pd=\{2*(weq+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -130 0 1 {name=l47_0 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 2780 -100 0 0 {name=l47_1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2820 -70 0 1 {name=l47_2 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 2820 -100 0 1 {name=l47_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MOP1 l=0.13u w=\{wop\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wop*0.34u\} ad=\{wop*0.34u\} ps=\{2*(wop+0.34u)\} pd=\{2*(wop+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=l48_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l48_1 sig_type=std_logic lab=LNA}
C {lab_pin.sym} 20 150 0 1 {name=l48_2 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 120 0 1 {name=l48_3 sig_type=std_logic lab=VDD}
T {DP, DN: NAND of both channels' latch nodes, 1u PMOS against 4u/0.2u NMOS: the longer NMOS has a lower threshold, so the NAND reads low at the metastable level} 50 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MOP2 l=0.13u w=\{wop\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wop*0.34u\} ad=\{wop*0.34u\} ps=\{2*(wop+0.34u)\} pd=\{2*(wop+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 90 0 1 {name=l49_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 120 0 0 {name=l49_1 sig_type=std_logic lab=LNB}
C {lab_pin.sym} 420 150 0 1 {name=l49_2 sig_type=std_logic lab=DP}
C {lab_pin.sym} 420 120 0 1 {name=l49_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MON1 l=\{lon\} w=\{won\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{won*0.34u\} ad=\{won*0.34u\} ps=\{2*(won+0.34u)\} pd=\{2*(won+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 90 0 1 {name=l50_0 sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 120 0 0 {name=l50_1 sig_type=std_logic lab=LNA}
C {lab_pin.sym} 820 150 0 1 {name=l50_2 sig_type=std_logic lab=DPS}
C {lab_pin.sym} 820 120 0 1 {name=l50_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MON2 l=\{lon\} w=\{won\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{won*0.34u\} ad=\{won*0.34u\} ps=\{2*(won+0.34u)\} pd=\{2*(won+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 90 0 1 {name=l51_0 sig_type=std_logic lab=DPS}
C {lab_pin.sym} 1180 120 0 0 {name=l51_1 sig_type=std_logic lab=LNB}
C {lab_pin.sym} 1220 150 0 1 {name=l51_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l51_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 0 {name=MOP3 l=0.13u w=\{wop\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wop*0.34u\} ad=\{wop*0.34u\} ps=\{2*(wop+0.34u)\} pd=\{2*(wop+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 90 0 1 {name=l52_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 120 0 0 {name=l52_1 sig_type=std_logic lab=LPA}
C {lab_pin.sym} 1620 150 0 1 {name=l52_2 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1620 120 0 1 {name=l52_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=MOP4 l=0.13u w=\{wop\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wop*0.34u\} ad=\{wop*0.34u\} ps=\{2*(wop+0.34u)\} pd=\{2*(wop+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 90 0 1 {name=l53_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 120 0 0 {name=l53_1 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 2020 150 0 1 {name=l53_2 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2020 120 0 1 {name=l53_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=MON3 l=\{lon\} w=\{won\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{won*0.34u\} ad=\{won*0.34u\} ps=\{2*(won+0.34u)\} pd=\{2*(won+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 90 0 1 {name=l54_0 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2380 120 0 0 {name=l54_1 sig_type=std_logic lab=LPA}
C {lab_pin.sym} 2420 150 0 1 {name=l54_2 sig_type=std_logic lab=DNS}
C {lab_pin.sym} 2420 120 0 1 {name=l54_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=MON4 l=\{lon\} w=\{won\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{won*0.34u\} ad=\{won*0.34u\} ps=\{2*(won+0.34u)\} pd=\{2*(won+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 90 0 1 {name=l55_0 sig_type=std_logic lab=DNS}
C {lab_pin.sym} 2780 120 0 0 {name=l55_1 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 2820 150 0 1 {name=l55_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 120 0 1 {name=l55_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MVP1 l=0.13u w=\{wvp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wvp*0.34u\} ad=\{wvp*0.34u\} ps=\{2*(wvp+0.34u)\} pd=\{2*(wvp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 310 0 1 {name=l56_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 340 0 0 {name=l56_1 sig_type=std_logic lab=LNA}
C {lab_pin.sym} 20 370 0 1 {name=l56_2 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 20 340 0 1 {name=l56_3 sig_type=std_logic lab=VDD}
T {VALID: NAND of the four latch nodes, 0.3u PMOS against a 4u/0.2u NMOS stack, skewed as DP and DN} 50 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=MVP2 l=0.13u w=\{wvp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wvp*0.34u\} ad=\{wvp*0.34u\} ps=\{2*(wvp+0.34u)\} pd=\{2*(wvp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 310 0 1 {name=l57_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 340 0 0 {name=l57_1 sig_type=std_logic lab=LPA}
C {lab_pin.sym} 420 370 0 1 {name=l57_2 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 420 340 0 1 {name=l57_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 340 0 0 {name=MVP3 l=0.13u w=\{wvp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wvp*0.34u\} ad=\{wvp*0.34u\} ps=\{2*(wvp+0.34u)\} pd=\{2*(wvp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 310 0 1 {name=l58_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 340 0 0 {name=l58_1 sig_type=std_logic lab=LNB}
C {lab_pin.sym} 820 370 0 1 {name=l58_2 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 820 340 0 1 {name=l58_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=MVP4 l=0.13u w=\{wvp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=\{wvp*0.34u\} ad=\{wvp*0.34u\} ps=\{2*(wvp+0.34u)\} pd=\{2*(wvp+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 310 0 1 {name=l59_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 340 0 0 {name=l59_1 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 1220 370 0 1 {name=l59_2 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 1220 340 0 1 {name=l59_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 340 0 0 {name=MVN1 l=\{lvn\} w=\{wvn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wvn*0.34u\} ad=\{wvn*0.34u\} ps=\{2*(wvn+0.34u)\} pd=\{2*(wvn+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 310 0 1 {name=l60_0 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 1580 340 0 0 {name=l60_1 sig_type=std_logic lab=LNA}
C {lab_pin.sym} 1620 370 0 1 {name=l60_2 sig_type=std_logic lab=VS1}
C {lab_pin.sym} 1620 340 0 1 {name=l60_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 340 0 0 {name=MVN2 l=\{lvn\} w=\{wvn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wvn*0.34u\} ad=\{wvn*0.34u\} ps=\{2*(wvn+0.34u)\} pd=\{2*(wvn+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 310 0 1 {name=l61_0 sig_type=std_logic lab=VS1}
C {lab_pin.sym} 1980 340 0 0 {name=l61_1 sig_type=std_logic lab=LPA}
C {lab_pin.sym} 2020 370 0 1 {name=l61_2 sig_type=std_logic lab=VS2}
C {lab_pin.sym} 2020 340 0 1 {name=l61_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 340 0 0 {name=MVN3 l=\{lvn\} w=\{wvn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wvn*0.34u\} ad=\{wvn*0.34u\} ps=\{2*(wvn+0.34u)\} pd=\{2*(wvn+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 310 0 1 {name=l62_0 sig_type=std_logic lab=VS2}
C {lab_pin.sym} 2380 340 0 0 {name=l62_1 sig_type=std_logic lab=LNB}
C {lab_pin.sym} 2420 370 0 1 {name=l62_2 sig_type=std_logic lab=VS3}
C {lab_pin.sym} 2420 340 0 1 {name=l62_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 340 0 0 {name=MVN4 l=\{lvn\} w=\{wvn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=\{wvn*0.34u\} ad=\{wvn*0.34u\} ps=\{2*(wvn+0.34u)\} pd=\{2*(wvn+0.34u)\} format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 310 0 1 {name=l63_0 sig_type=std_logic lab=VS3}
C {lab_pin.sym} 2780 340 0 0 {name=l63_1 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 2820 370 0 1 {name=l63_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 340 0 1 {name=l63_3 sig_type=std_logic lab=VSS}
