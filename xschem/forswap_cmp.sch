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
C {iopin.sym} -400 -800 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1200 0 0 {name=MA1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -1230 0 1 {name=l1 sig_type=std_logic lab=XNA}
C {lab_pin.sym} -20 -1200 0 0 {name=l2 sig_type=std_logic lab=HAP}
C {lab_pin.sym} 20 -1170 0 1 {name=l3 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 20 -1200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {8u/1u: 8 um2 a device against offset, long for a low threshold at the 0.425 V pair} 50 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1200 0 0 {name=MA2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -1230 0 1 {name=l5 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 380 -1200 0 0 {name=l6 sig_type=std_logic lab=RP}
C {lab_pin.sym} 420 -1170 0 1 {name=l7 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 420 -1200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1200 0 0 {name=MA3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -1230 0 1 {name=l9 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 780 -1200 0 0 {name=l10 sig_type=std_logic lab=HAN}
C {lab_pin.sym} 820 -1170 0 1 {name=l11 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 820 -1200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1200 0 0 {name=MA4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -1230 0 1 {name=l13 sig_type=std_logic lab=XNA}
C {lab_pin.sym} 1180 -1200 0 0 {name=l14 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1220 -1170 0 1 {name=l15 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 1220 -1200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1200 0 0 {name=MTA1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -1230 0 1 {name=l17 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 1580 -1200 0 0 {name=l18 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1620 -1170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -1200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {8u/0.13u: the channel's fire line is the clocked tail, one a pair} 1650 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1200 0 0 {name=MTA2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -1230 0 1 {name=l21 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 1980 -1200 0 0 {name=l22 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2020 -1170 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -1200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1200 0 0 {name=MXA1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -1230 0 1 {name=l25 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2380 -1200 0 0 {name=l26 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2420 -1170 0 1 {name=l27 sig_type=std_logic lab=XNA}
C {lab_pin.sym} 2420 -1200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {6u: drain select, open while the channel is idle, so the idle pair never reaches the latch} 2450 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -1200 0 0 {name=MXA2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -1230 0 1 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2780 -1200 0 0 {name=l30 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2820 -1170 0 1 {name=l31 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 2820 -1200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -980 0 0 {name=MQA1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -1010 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -980 0 0 {name=l34 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 20 -950 0 1 {name=l35 sig_type=std_logic lab=XNA}
C {lab_pin.sym} 20 -980 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2.5u: the pair's drains back at VDD within the reset; 1u left them 0.35 V short 0.6 ns into the reset at ss_hot} 50 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -980 0 0 {name=MQA2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -1010 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -980 0 0 {name=l38 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 420 -950 0 1 {name=l39 sig_type=std_logic lab=XPA}
C {lab_pin.sym} 420 -980 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -980 0 0 {name=MQA3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -1010 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -980 0 0 {name=l42 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 820 -950 0 1 {name=l43 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 820 -980 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {3u: tails at VDD early in the reset, so the compensation settles before the next firing} 850 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -980 0 0 {name=MQA4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -1010 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -980 0 0 {name=l46 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1220 -950 0 1 {name=l47 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 1220 -980 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -980 0 0 {name=MB1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -1010 0 1 {name=l49 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 1580 -980 0 0 {name=l50 sig_type=std_logic lab=HBP}
C {lab_pin.sym} 1620 -950 0 1 {name=l51 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1620 -980 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -980 0 0 {name=MB2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -1010 0 1 {name=l53 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 1980 -980 0 0 {name=l54 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2020 -950 0 1 {name=l55 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2020 -980 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -980 0 0 {name=MB3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -1010 0 1 {name=l57 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 2380 -980 0 0 {name=l58 sig_type=std_logic lab=HBN}
C {lab_pin.sym} 2420 -950 0 1 {name=l59 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2420 -980 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -980 0 0 {name=MB4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -1010 0 1 {name=l61 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 2780 -980 0 0 {name=l62 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2820 -950 0 1 {name=l63 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2820 -980 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -760 0 0 {name=MTB1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -790 0 1 {name=l65 sig_type=std_logic lab=TB1}
C {lab_pin.sym} -20 -760 0 0 {name=l66 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 -730 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -760 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -760 0 0 {name=MTB2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -790 0 1 {name=l69 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 380 -760 0 0 {name=l70 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 420 -730 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -760 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -760 0 0 {name=MXB1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -790 0 1 {name=l73 sig_type=std_logic lab=XN}
C {lab_pin.sym} 780 -760 0 0 {name=l74 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 820 -730 0 1 {name=l75 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 820 -760 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -760 0 0 {name=MXB2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -790 0 1 {name=l77 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1180 -760 0 0 {name=l78 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1220 -730 0 1 {name=l79 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 1220 -760 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -760 0 0 {name=MQB1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -790 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -760 0 0 {name=l82 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1620 -730 0 1 {name=l83 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 1620 -760 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -760 0 0 {name=MQB2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -790 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -760 0 0 {name=l86 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2020 -730 0 1 {name=l87 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 2020 -760 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -760 0 0 {name=MQB3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -790 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -760 0 0 {name=l90 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2420 -730 0 1 {name=l91 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2420 -760 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -760 0 0 {name=MQB4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -790 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -760 0 0 {name=l94 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2820 -730 0 1 {name=l95 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2820 -760 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -540 0 0 {name=ML1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -570 0 1 {name=l97 sig_type=std_logic lab=LN}
C {lab_pin.sym} -20 -540 0 0 {name=l98 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 -510 0 1 {name=l99 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 -540 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {4u and 6u at 0.13u: regeneration at ss_hot; 0.25u cost 80 ps there} 50 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -540 0 0 {name=ML2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -570 0 1 {name=l101 sig_type=std_logic lab=LP}
C {lab_pin.sym} 380 -540 0 0 {name=l102 sig_type=std_logic lab=LN}
C {lab_pin.sym} 420 -510 0 1 {name=l103 sig_type=std_logic lab=XP}
C {lab_pin.sym} 420 -540 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -540 0 0 {name=ML3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -570 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -540 0 0 {name=l106 sig_type=std_logic lab=LP}
C {lab_pin.sym} 820 -510 0 1 {name=l107 sig_type=std_logic lab=LN}
C {lab_pin.sym} 820 -540 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -540 0 0 {name=ML4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -570 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -540 0 0 {name=l110 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1220 -510 0 1 {name=l111 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1220 -540 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -540 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -570 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -540 0 0 {name=l114 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1620 -510 0 1 {name=l115 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 1620 -540 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {nor of the fire lines, then its inverter: one reset device a node} 1650 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -540 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -570 0 1 {name=l117 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 1980 -540 0 0 {name=l118 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2020 -510 0 1 {name=l119 sig_type=std_logic lab=NCK}
C {lab_pin.sym} 2020 -540 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -540 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -570 0 1 {name=l121 sig_type=std_logic lab=NCK}
C {lab_pin.sym} 2380 -540 0 0 {name=l122 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2420 -510 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -540 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -540 0 0 {name=MN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -570 0 1 {name=l125 sig_type=std_logic lab=NCK}
C {lab_pin.sym} 2780 -540 0 0 {name=l126 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2820 -510 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -540 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -350 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -320 0 0 {name=l130 sig_type=std_logic lab=NCK}
C {lab_pin.sym} 20 -290 0 1 {name=l131 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -320 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -350 0 1 {name=l133 sig_type=std_logic lab=CK}
C {lab_pin.sym} 380 -320 0 0 {name=l134 sig_type=std_logic lab=NCK}
C {lab_pin.sym} 420 -290 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -320 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=MR1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -350 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -320 0 0 {name=l138 sig_type=std_logic lab=CK}
C {lab_pin.sym} 820 -290 0 1 {name=l139 sig_type=std_logic lab=XN}
C {lab_pin.sym} 820 -320 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {shared drain nodes and latch held at VDD while both lines are low} 850 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -320 0 0 {name=MR2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -350 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -320 0 0 {name=l142 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1220 -290 0 1 {name=l143 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1220 -320 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -320 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -350 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -320 0 0 {name=l146 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1620 -290 0 1 {name=l147 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1620 -320 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -320 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -350 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -320 0 0 {name=l150 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2020 -290 0 1 {name=l151 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2020 -320 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -320 0 0 {name=MR5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -350 0 1 {name=l153 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2380 -320 0 0 {name=l154 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2420 -290 0 1 {name=l155 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2420 -320 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {equalizers, so no decision is carried into the next firing} 2450 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -320 0 0 {name=MR6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -350 0 1 {name=l157 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2780 -320 0 0 {name=l158 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2820 -290 0 1 {name=l159 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2820 -320 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MO1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=l161 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 -100 0 0 {name=l162 sig_type=std_logic lab=LN}
C {lab_pin.sym} 20 -70 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {3u against 1.5u: trips below the metastable level, so an open decision reads low} 50 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MO2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -130 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l166 sig_type=std_logic lab=LN}
C {lab_pin.sym} 420 -70 0 1 {name=l167 sig_type=std_logic lab=DP}
C {lab_pin.sym} 420 -100 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MO3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -130 0 1 {name=l169 sig_type=std_logic lab=DN}
C {lab_pin.sym} 780 -100 0 0 {name=l170 sig_type=std_logic lab=LP}
C {lab_pin.sym} 820 -70 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MO4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -130 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l174 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1220 -70 0 1 {name=l175 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 -100 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MCA1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -130 0 1 {name=l177 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 1580 -100 0 0 {name=l178 sig_type=std_logic lab=HAP}
C {lab_pin.sym} 1620 -70 0 1 {name=l179 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 1620 -100 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {same size as an input: its channel charge goes back to the gate as CM rises} 1650 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MCA2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -130 0 1 {name=l181 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 1980 -100 0 0 {name=l182 sig_type=std_logic lab=HAN}
C {lab_pin.sym} 2020 -70 0 1 {name=l183 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 2020 -100 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MCA3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -130 0 1 {name=l185 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 2380 -100 0 0 {name=l186 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2420 -70 0 1 {name=l187 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 2420 -100 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {full size on the taps too: a tap has far less capacitance than a hold node} 2450 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MCA4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -130 0 1 {name=l189 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 2780 -100 0 0 {name=l190 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2820 -70 0 1 {name=l191 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 2820 -100 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MCA5 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l194 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 20 150 0 1 {name=l195 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 20 120 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {12u/6u inverter on the tail: 6u/4u with 1u tail precharge left tap t15 24 mV off at the next firing (tt)} 50 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MCA6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 90 0 1 {name=l197 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 380 120 0 0 {name=l198 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 420 150 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MCB1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 90 0 1 {name=l201 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 780 120 0 0 {name=l202 sig_type=std_logic lab=HBP}
C {lab_pin.sym} 820 150 0 1 {name=l203 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 820 120 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MCB2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 90 0 1 {name=l205 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 1180 120 0 0 {name=l206 sig_type=std_logic lab=HBN}
C {lab_pin.sym} 1220 150 0 1 {name=l207 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 1220 120 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MCB3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 90 0 1 {name=l209 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 1580 120 0 0 {name=l210 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1620 150 0 1 {name=l211 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 1620 120 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=MCB4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 90 0 1 {name=l213 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 1980 120 0 0 {name=l214 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2020 150 0 1 {name=l215 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 2020 120 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 120 0 0 {name=MCB5 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 90 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 120 0 0 {name=l218 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2420 150 0 1 {name=l219 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 2420 120 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=MCB6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 90 0 1 {name=l221 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 2780 120 0 0 {name=l222 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2820 150 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 120 0 1 {name=l224 sig_type=std_logic lab=VSS}
