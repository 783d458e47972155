v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=VREFN}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -960 0 0 {name=p4 lab=T1}
C {iopin.sym} -400 -920 0 0 {name=p5 lab=T2}
C {iopin.sym} -400 -880 0 0 {name=p6 lab=T3}
C {iopin.sym} -400 -840 0 0 {name=p7 lab=T4}
C {iopin.sym} -400 -800 0 0 {name=p8 lab=T5}
C {iopin.sym} -400 -760 0 0 {name=p9 lab=T6}
C {iopin.sym} -400 -720 0 0 {name=p10 lab=T7}
C {iopin.sym} -400 -680 0 0 {name=p11 lab=T8}
C {iopin.sym} -400 -640 0 0 {name=p12 lab=T9}
C {iopin.sym} -400 -600 0 0 {name=p13 lab=T10}
C {iopin.sym} -400 -560 0 0 {name=p14 lab=T11}
C {iopin.sym} -400 -520 0 0 {name=p15 lab=T12}
C {iopin.sym} -400 -480 0 0 {name=p16 lab=T13}
C {iopin.sym} -400 -440 0 0 {name=p17 lab=T14}
C {iopin.sym} -400 -400 0 0 {name=p18 lab=T15}
C {iopin.sym} -400 -300 0 0 {name=p19 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=T0}
T {2u x 3.59u: 500 ohm unit, 8 kohm string} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R2 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l3 sig_type=std_logic lab=T2}
C {lab_pin.sym} 0 -70 0 1 {name=l4 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R3 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l5 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 -170 0 1 {name=l6 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R4 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l7 sig_type=std_logic lab=T4}
C {lab_pin.sym} 0 -270 0 1 {name=l8 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R5 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l9 sig_type=std_logic lab=T5}
C {lab_pin.sym} 0 -370 0 1 {name=l10 sig_type=std_logic lab=T4}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R6 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 1 {name=l11 sig_type=std_logic lab=T6}
C {lab_pin.sym} 0 -470 0 1 {name=l12 sig_type=std_logic lab=T5}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R7 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=l13 sig_type=std_logic lab=T7}
C {lab_pin.sym} 0 -570 0 1 {name=l14 sig_type=std_logic lab=T6}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R8 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 1 {name=l15 sig_type=std_logic lab=T8}
C {lab_pin.sym} 0 -670 0 1 {name=l16 sig_type=std_logic lab=T7}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R9 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 1 {name=l17 sig_type=std_logic lab=T9}
C {lab_pin.sym} 0 -770 0 1 {name=l18 sig_type=std_logic lab=T8}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=R10 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -930 0 1 {name=l19 sig_type=std_logic lab=T10}
C {lab_pin.sym} 0 -870 0 1 {name=l20 sig_type=std_logic lab=T9}
C {sg13g2_pr/rppd.sym} 0 -1000 0 0 {name=R11 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1030 0 1 {name=l21 sig_type=std_logic lab=T11}
C {lab_pin.sym} 0 -970 0 1 {name=l22 sig_type=std_logic lab=T10}
C {sg13g2_pr/rppd.sym} 0 -1100 0 0 {name=R12 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1130 0 1 {name=l23 sig_type=std_logic lab=T12}
C {lab_pin.sym} 0 -1070 0 1 {name=l24 sig_type=std_logic lab=T11}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=R13 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1230 0 1 {name=l25 sig_type=std_logic lab=T13}
C {lab_pin.sym} 0 -1170 0 1 {name=l26 sig_type=std_logic lab=T12}
C {sg13g2_pr/rppd.sym} 0 -1300 0 0 {name=R14 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1330 0 1 {name=l27 sig_type=std_logic lab=T14}
C {lab_pin.sym} 0 -1270 0 1 {name=l28 sig_type=std_logic lab=T13}
C {sg13g2_pr/rppd.sym} 0 -1400 0 0 {name=R15 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1430 0 1 {name=l29 sig_type=std_logic lab=T15}
C {lab_pin.sym} 0 -1370 0 1 {name=l30 sig_type=std_logic lab=T14}
C {sg13g2_pr/rppd.sym} 0 -1500 0 0 {name=R16 w=2e-6 l=3.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1530 0 1 {name=l31 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 0 -1470 0 1 {name=l32 sig_type=std_logic lab=T15}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MEN l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l33 sig_type=std_logic lab=T0}
C {lab_pin.sym} 280 0 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 30 0 1 {name=l35 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 320 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {40u/0.13u: about 1% of the string at ss_cold} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -800 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 600 -830 0 1 {name=l37 sig_type=std_logic lab=T1}
C {lab_pin.sym} 600 -770 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {18u square: against kickback, still settles in 40 ns} 640 -810 0 0 0.2 0.2 {}
T {m=3 on t1 and t15: comparators 1 and 15 fire on both at once} 640 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -800 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -830 0 1 {name=l39 sig_type=std_logic lab=T2}
C {lab_pin.sym} 800 -770 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -800 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -830 0 1 {name=l41 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1000 -770 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -800 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -830 0 1 {name=l43 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1200 -770 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 -800 0 0 {name=C5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -830 0 1 {name=l45 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1400 -770 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 -800 0 0 {name=C6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -830 0 1 {name=l47 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1600 -770 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 -800 0 0 {name=C7 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -830 0 1 {name=l49 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1800 -770 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 -800 0 0 {name=C8 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -830 0 1 {name=l51 sig_type=std_logic lab=T8}
C {lab_pin.sym} 2000 -770 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 -800 0 0 {name=C9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -830 0 1 {name=l53 sig_type=std_logic lab=T9}
C {lab_pin.sym} 2200 -770 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 -800 0 0 {name=C10 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -830 0 1 {name=l55 sig_type=std_logic lab=T10}
C {lab_pin.sym} 2400 -770 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 -800 0 0 {name=C11 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -830 0 1 {name=l57 sig_type=std_logic lab=T11}
C {lab_pin.sym} 2600 -770 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 -800 0 0 {name=C12 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -830 0 1 {name=l59 sig_type=std_logic lab=T12}
C {lab_pin.sym} 2800 -770 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3000 -800 0 0 {name=C13 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -830 0 1 {name=l61 sig_type=std_logic lab=T13}
C {lab_pin.sym} 3000 -770 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3200 -800 0 0 {name=C14 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -830 0 1 {name=l63 sig_type=std_logic lab=T14}
C {lab_pin.sym} 3200 -770 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3400 -800 0 0 {name=C15 model=cap_cmim w=18e-6 l=18e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 3400 -830 0 1 {name=l65 sig_type=std_logic lab=T15}
C {lab_pin.sym} 3400 -770 0 1 {name=l66 sig_type=std_logic lab=VSS}
