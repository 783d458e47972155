v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p0 lab=VINP}
C {ipin.sym} -600 20 0 0 {name=p1 lab=VINN}
C {ipin.sym} -600 40 0 0 {name=p2 lab=CK}
C {ipin.sym} -600 60 0 0 {name=p3 lab=ARM}
C {opin.sym} -600 80 0 0 {name=p4 lab=HAP}
C {opin.sym} -600 100 0 0 {name=p5 lab=HAN}
C {opin.sym} -600 120 0 0 {name=p6 lab=HBP}
C {opin.sym} -600 140 0 0 {name=p7 lab=HBN}
C {iopin.sym} -600 160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 180 0 0 {name=p9 lab=VSS}
T {CK reaches the sampling edge through one NOR, so ARM may toggle while CK is high.} -400 100 0 0 0.3 0.3 {}
T {The switches have no dummies. The bootstrapped NMOS charge barely depends on the signal, and half-size dummies driven from logic levels raised the signal-dependent pedestal in simulation.} 0 1450 0 0 0.3 0.3 {}
T {GROUND lags HOLD by two stages. The bottom plates stay grounded until the boosted gates rise, and at the sampling edge they are grounded only after the gates have fallen, which keeps the input from being shorted.} -400 1250 0 0 0.3 0.3 {}
T {TOP is the n-well of every PMOS whose terminals rise above VDD.} 1600 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MARMP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 330 0 0 {name=l1 sig_type=std_logic lab=ARM_BAR}
C {lab_pin.sym} -420 300 0 0 {name=l2 sig_type=std_logic lab=ARM}
C {lab_pin.sym} -380 270 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {1.12u/0.13u: ARM inverter} -360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=MARMN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2516p ad=0.2516p ps=2.16u pd=2.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 370 0 0 {name=l5 sig_type=std_logic lab=ARM_BAR}
C {lab_pin.sym} -420 400 0 0 {name=l6 sig_type=std_logic lab=ARM}
C {lab_pin.sym} -380 430 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {0.74u/0.13u: ARM inverter} -360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=MNOR1A l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 330 0 0 {name=l9 sig_type=std_logic lab=NOR_A}
C {lab_pin.sym} -120 300 0 0 {name=l10 sig_type=std_logic lab=CK}
C {lab_pin.sym} -80 270 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 300 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {10u/0.13u: series pair, left small to spare the CK load} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=MNOR2A l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 230 0 0 {name=l13 sig_type=std_logic lab=TRACK_A}
C {lab_pin.sym} -120 200 0 0 {name=l14 sig_type=std_logic lab=ARM_BAR}
C {lab_pin.sym} -80 170 0 0 {name=l15 sig_type=std_logic lab=NOR_A}
C {lab_pin.sym} -80 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {10u/0.13u: series pair, left small to spare the CK load} -60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 400 0 0 {name=MNOR3A l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 370 0 0 {name=l17 sig_type=std_logic lab=TRACK_A}
C {lab_pin.sym} -120 400 0 0 {name=l18 sig_type=std_logic lab=CK}
C {lab_pin.sym} -80 430 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {6u/0.13u: sampling edge into the doubled drivers} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 400 0 0 {name=MNOR4A l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 70 370 0 0 {name=l21 sig_type=std_logic lab=TRACK_A}
C {lab_pin.sym} 30 400 0 0 {name=l22 sig_type=std_logic lab=ARM_BAR}
C {lab_pin.sym} 70 430 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 550 0 0 {name=MDRV1A l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=10.88p ps=64.68u pd=64.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 580 0 0 {name=l25 sig_type=std_logic lab=HOLD_A}
C {lab_pin.sym} -120 550 0 0 {name=l26 sig_type=std_logic lab=TRACK_A}
C {lab_pin.sym} -80 520 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 550 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {32u/0.13u: twice the NMOS, drives 96 um of switch PMOS} -60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 650 0 0 {name=MDRV2A l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 620 0 0 {name=l29 sig_type=std_logic lab=HOLD_A}
C {lab_pin.sym} -120 650 0 0 {name=l30 sig_type=std_logic lab=TRACK_A}
C {lab_pin.sym} -80 680 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 650 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {16u/0.13u: drives the PMOS switch gates and the discharge} -60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 800 0 0 {name=MLATE1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 830 0 0 {name=l33 sig_type=std_logic lab=LATE_A}
C {lab_pin.sym} -120 800 0 0 {name=l34 sig_type=std_logic lab=HOLD_A}
C {lab_pin.sym} -80 770 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 800 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {2u/0.13u: twice the NMOS} -60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 900 0 0 {name=MLATE2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 870 0 0 {name=l37 sig_type=std_logic lab=LATE_A}
C {lab_pin.sym} -120 900 0 0 {name=l38 sig_type=std_logic lab=HOLD_A}
C {lab_pin.sym} -80 930 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 900 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {1u/0.13u: delay stage} -60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1000 0 0 {name=MGROUND1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 1030 0 0 {name=l41 sig_type=std_logic lab=GROUND_A}
C {lab_pin.sym} -120 1000 0 0 {name=l42 sig_type=std_logic lab=LATE_A}
C {lab_pin.sym} -80 970 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 1000 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {2u/0.13u: twice the NMOS} -60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1100 0 0 {name=MGROUND2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 1070 0 0 {name=l45 sig_type=std_logic lab=GROUND_A}
C {lab_pin.sym} -120 1100 0 0 {name=l46 sig_type=std_logic lab=LATE_A}
C {lab_pin.sym} -80 1130 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 1100 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {1u/0.13u: grounds the bottom plates two stages after HOLD} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MNOR1B l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 330 0 0 {name=l49 sig_type=std_logic lab=NOR_B}
C {lab_pin.sym} 180 300 0 0 {name=l50 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 270 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MNOR2B l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 230 0 0 {name=l53 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 180 200 0 0 {name=l54 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 220 170 0 0 {name=l55 sig_type=std_logic lab=NOR_B}
C {lab_pin.sym} 220 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNOR3B l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=l57 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 180 400 0 0 {name=l58 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 400 0 0 {name=MNOR4B l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 370 370 0 0 {name=l61 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 330 400 0 0 {name=l62 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 370 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 550 0 0 {name=MDRV1B l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=10.88p ps=64.68u pd=64.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 580 0 0 {name=l65 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 180 550 0 0 {name=l66 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 220 520 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 550 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=MDRV2B l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 620 0 0 {name=l69 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 180 650 0 0 {name=l70 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 220 680 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 650 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MLATE1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 830 0 0 {name=l73 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 180 800 0 0 {name=l74 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 220 770 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MLATE2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 870 0 0 {name=l77 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 180 900 0 0 {name=l78 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 220 930 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MGROUND1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1030 0 0 {name=l81 sig_type=std_logic lab=GROUND_B}
C {lab_pin.sym} 180 1000 0 0 {name=l82 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 220 970 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1000 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MGROUND2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1070 0 0 {name=l85 sig_type=std_logic lab=GROUND_B}
C {lab_pin.sym} 180 1100 0 0 {name=l86 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 220 1130 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MSNAP l=0.13u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=16.32p ad=16.32p ps=96.68u pd=96.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 0 {name=l89 sig_type=std_logic lab=HAP}
C {lab_pin.sym} -20 1600 0 0 {name=l90 sig_type=std_logic lab=GATE_AP}
C {lab_pin.sym} 20 1630 0 0 {name=l91 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 20 1600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {48u/0.13u: bootstrapped, with the PMOS 29 ohm at ss_cold, twice the width for twice the hold capacitance} 40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MSPAP l=0.13u w=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=16.32p ad=16.32p ps=96.68u pd=96.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1830 0 0 {name=l93 sig_type=std_logic lab=HAP}
C {lab_pin.sym} -20 1800 0 0 {name=l94 sig_type=std_logic lab=HOLD_A}
C {lab_pin.sym} 20 1770 0 0 {name=l95 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 20 1800 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {48u/0.13u: PMOS half of the gate, carries the upper inputs} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CHAP model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l97 sig_type=std_logic lab=HAP}
C {lab_pin.sym} 800 1630 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {63u x 63u: 6 pF against the kick of a flash on the floating hold node} 820 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CBAP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l99 sig_type=std_logic lab=TOP_AP}
C {lab_pin.sym} 1200 1630 0 0 {name=l100 sig_type=std_logic lab=BOTTOM_AP}
T {26u x 26u: about 1 pF, boosted Vgs 0.9 V at ss_cold. A larger one draws more charge from the input at the sampling edge and raised the differential pedestal.} 1220 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MB1AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1570 0 0 {name=l101 sig_type=std_logic lab=BOTTOM_AP}
C {lab_pin.sym} 1580 1600 0 0 {name=l102 sig_type=std_logic lab=GROUND_A}
C {lab_pin.sym} 1620 1630 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1600 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {2u/0.13u: discharges the bottom plate in hold} 1640 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MB2AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1830 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1800 0 0 {name=l106 sig_type=std_logic lab=GATE_AP}
C {lab_pin.sym} 1620 1770 0 0 {name=l107 sig_type=std_logic lab=TOP_AP}
C {lab_pin.sym} 1620 1800 0 0 {name=l108 sig_type=std_logic lab=TOP_AP}
T {2u/0.13u: charges the top plate to VDD in hold} 1640 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MB3AP l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1570 0 0 {name=l109 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 1980 1600 0 0 {name=l110 sig_type=std_logic lab=GATE_AP}
C {lab_pin.sym} 2020 1630 0 0 {name=l111 sig_type=std_logic lab=BOTTOM_AP}
C {lab_pin.sym} 2020 1600 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {6u/0.13u: ties the bottom plate to the input in track} 2040 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MB4AP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1830 0 0 {name=l113 sig_type=std_logic lab=GATE_AP}
C {lab_pin.sym} 1980 1800 0 0 {name=l114 sig_type=std_logic lab=PULL_AP}
C {lab_pin.sym} 2020 1770 0 0 {name=l115 sig_type=std_logic lab=TOP_AP}
C {lab_pin.sym} 2020 1800 0 0 {name=l116 sig_type=std_logic lab=TOP_AP}
T {8u/0.13u: top plate to the boosted gate} 2040 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MB5AP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 1570 0 0 {name=l117 sig_type=std_logic lab=PULL_AP}
C {lab_pin.sym} 2380 1600 0 0 {name=l118 sig_type=std_logic lab=TRACK_A}
C {lab_pin.sym} 2420 1630 0 0 {name=l119 sig_type=std_logic lab=BOTTOM_AP}
C {lab_pin.sym} 2420 1600 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {3u/0.13u: starts the boost, outdrives the top-plate pull} 2440 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MB6AP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 1770 0 0 {name=l121 sig_type=std_logic lab=PULL_AP}
C {lab_pin.sym} 2380 1800 0 0 {name=l122 sig_type=std_logic lab=GATE_AP}
C {lab_pin.sym} 2420 1830 0 0 {name=l123 sig_type=std_logic lab=BOTTOM_AP}
C {lab_pin.sym} 2420 1800 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {0.5u/0.13u: keeps the connect gate at the input} 2440 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=MB7AP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1630 0 0 {name=l125 sig_type=std_logic lab=PULL_AP}
C {lab_pin.sym} 2780 1600 0 0 {name=l126 sig_type=std_logic lab=GATE_AP}
C {lab_pin.sym} 2820 1570 0 0 {name=l127 sig_type=std_logic lab=TOP_AP}
C {lab_pin.sym} 2820 1600 0 0 {name=l128 sig_type=std_logic lab=TOP_AP}
T {0.5u/0.13u: shuts the connect device in hold} 2840 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MB8AP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1830 0 0 {name=l129 sig_type=std_logic lab=PULL_AP}
C {lab_pin.sym} 2780 1800 0 0 {name=l130 sig_type=std_logic lab=TRACK_A}
C {lab_pin.sym} 2820 1770 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1800 0 0 {name=l132 sig_type=std_logic lab=TOP_AP}
T {1.5u/0.13u: weakens the connect device one gate before the edge} 2840 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1600 0 0 {name=MB9AP l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 1570 0 0 {name=l133 sig_type=std_logic lab=GATE_AP}
C {lab_pin.sym} 3180 1600 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 1630 0 0 {name=l135 sig_type=std_logic lab=STACK_AP}
C {lab_pin.sym} 3220 1600 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {16u/0.13u: gate at VDD keeps the lower device under 1.2 V} 3240 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1800 0 0 {name=MB10AP l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 1770 0 0 {name=l137 sig_type=std_logic lab=STACK_AP}
C {lab_pin.sym} 3180 1800 0 0 {name=l138 sig_type=std_logic lab=HOLD_A}
C {lab_pin.sym} 3220 1830 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 1800 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {16u/0.13u: sampling edge, discharges the wide switch gate past the connect device} 3240 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MSNAN l=0.13u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=16.32p ad=16.32p ps=96.68u pd=96.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2270 0 0 {name=l141 sig_type=std_logic lab=HAN}
C {lab_pin.sym} -20 2300 0 0 {name=l142 sig_type=std_logic lab=GATE_AN}
C {lab_pin.sym} 20 2330 0 0 {name=l143 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 20 2300 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MSPAN l=0.13u w=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=16.32p ad=16.32p ps=96.68u pd=96.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2530 0 0 {name=l145 sig_type=std_logic lab=HAN}
C {lab_pin.sym} -20 2500 0 0 {name=l146 sig_type=std_logic lab=HOLD_A}
C {lab_pin.sym} 20 2470 0 0 {name=l147 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 20 2500 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 2300 0 0 {name=CHAN model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2270 0 0 {name=l149 sig_type=std_logic lab=HAN}
C {lab_pin.sym} 800 2330 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 2300 0 0 {name=CBAN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2270 0 0 {name=l151 sig_type=std_logic lab=TOP_AN}
C {lab_pin.sym} 1200 2330 0 0 {name=l152 sig_type=std_logic lab=BOTTOM_AN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2300 0 0 {name=MB1AN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2270 0 0 {name=l153 sig_type=std_logic lab=BOTTOM_AN}
C {lab_pin.sym} 1580 2300 0 0 {name=l154 sig_type=std_logic lab=GROUND_A}
C {lab_pin.sym} 1620 2330 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2300 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2500 0 0 {name=MB2AN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2530 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2500 0 0 {name=l158 sig_type=std_logic lab=GATE_AN}
C {lab_pin.sym} 1620 2470 0 0 {name=l159 sig_type=std_logic lab=TOP_AN}
C {lab_pin.sym} 1620 2500 0 0 {name=l160 sig_type=std_logic lab=TOP_AN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2300 0 0 {name=MB3AN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 2270 0 0 {name=l161 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1980 2300 0 0 {name=l162 sig_type=std_logic lab=GATE_AN}
C {lab_pin.sym} 2020 2330 0 0 {name=l163 sig_type=std_logic lab=BOTTOM_AN}
C {lab_pin.sym} 2020 2300 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2500 0 0 {name=MB4AN l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 2530 0 0 {name=l165 sig_type=std_logic lab=GATE_AN}
C {lab_pin.sym} 1980 2500 0 0 {name=l166 sig_type=std_logic lab=PULL_AN}
C {lab_pin.sym} 2020 2470 0 0 {name=l167 sig_type=std_logic lab=TOP_AN}
C {lab_pin.sym} 2020 2500 0 0 {name=l168 sig_type=std_logic lab=TOP_AN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2300 0 0 {name=MB5AN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 2270 0 0 {name=l169 sig_type=std_logic lab=PULL_AN}
C {lab_pin.sym} 2380 2300 0 0 {name=l170 sig_type=std_logic lab=TRACK_A}
C {lab_pin.sym} 2420 2330 0 0 {name=l171 sig_type=std_logic lab=BOTTOM_AN}
C {lab_pin.sym} 2420 2300 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2500 0 0 {name=MB6AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 2470 0 0 {name=l173 sig_type=std_logic lab=PULL_AN}
C {lab_pin.sym} 2380 2500 0 0 {name=l174 sig_type=std_logic lab=GATE_AN}
C {lab_pin.sym} 2420 2530 0 0 {name=l175 sig_type=std_logic lab=BOTTOM_AN}
C {lab_pin.sym} 2420 2500 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2300 0 0 {name=MB7AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 2330 0 0 {name=l177 sig_type=std_logic lab=PULL_AN}
C {lab_pin.sym} 2780 2300 0 0 {name=l178 sig_type=std_logic lab=GATE_AN}
C {lab_pin.sym} 2820 2270 0 0 {name=l179 sig_type=std_logic lab=TOP_AN}
C {lab_pin.sym} 2820 2300 0 0 {name=l180 sig_type=std_logic lab=TOP_AN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2500 0 0 {name=MB8AN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 2530 0 0 {name=l181 sig_type=std_logic lab=PULL_AN}
C {lab_pin.sym} 2780 2500 0 0 {name=l182 sig_type=std_logic lab=TRACK_A}
C {lab_pin.sym} 2820 2470 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 2500 0 0 {name=l184 sig_type=std_logic lab=TOP_AN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2300 0 0 {name=MB9AN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 2270 0 0 {name=l185 sig_type=std_logic lab=GATE_AN}
C {lab_pin.sym} 3180 2300 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 2330 0 0 {name=l187 sig_type=std_logic lab=STACK_AN}
C {lab_pin.sym} 3220 2300 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2500 0 0 {name=MB10AN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 2470 0 0 {name=l189 sig_type=std_logic lab=STACK_AN}
C {lab_pin.sym} 3180 2500 0 0 {name=l190 sig_type=std_logic lab=HOLD_A}
C {lab_pin.sym} 3220 2530 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 2500 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MSNBP l=0.13u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=16.32p ad=16.32p ps=96.68u pd=96.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2970 0 0 {name=l193 sig_type=std_logic lab=HBP}
C {lab_pin.sym} -20 3000 0 0 {name=l194 sig_type=std_logic lab=GATE_BP}
C {lab_pin.sym} 20 3030 0 0 {name=l195 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 20 3000 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MSPBP l=0.13u w=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=16.32p ad=16.32p ps=96.68u pd=96.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3230 0 0 {name=l197 sig_type=std_logic lab=HBP}
C {lab_pin.sym} -20 3200 0 0 {name=l198 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 20 3170 0 0 {name=l199 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 20 3200 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 3000 0 0 {name=CHBP model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2970 0 0 {name=l201 sig_type=std_logic lab=HBP}
C {lab_pin.sym} 800 3030 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 3000 0 0 {name=CBBP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l203 sig_type=std_logic lab=TOP_BP}
C {lab_pin.sym} 1200 3030 0 0 {name=l204 sig_type=std_logic lab=BOTTOM_BP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=MB1BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2970 0 0 {name=l205 sig_type=std_logic lab=BOTTOM_BP}
C {lab_pin.sym} 1580 3000 0 0 {name=l206 sig_type=std_logic lab=GROUND_B}
C {lab_pin.sym} 1620 3030 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 3000 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3200 0 0 {name=MB2BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 3230 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 3200 0 0 {name=l210 sig_type=std_logic lab=GATE_BP}
C {lab_pin.sym} 1620 3170 0 0 {name=l211 sig_type=std_logic lab=TOP_BP}
C {lab_pin.sym} 1620 3200 0 0 {name=l212 sig_type=std_logic lab=TOP_BP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MB3BP l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 2970 0 0 {name=l213 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 1980 3000 0 0 {name=l214 sig_type=std_logic lab=GATE_BP}
C {lab_pin.sym} 2020 3030 0 0 {name=l215 sig_type=std_logic lab=BOTTOM_BP}
C {lab_pin.sym} 2020 3000 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3200 0 0 {name=MB4BP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 3230 0 0 {name=l217 sig_type=std_logic lab=GATE_BP}
C {lab_pin.sym} 1980 3200 0 0 {name=l218 sig_type=std_logic lab=PULL_BP}
C {lab_pin.sym} 2020 3170 0 0 {name=l219 sig_type=std_logic lab=TOP_BP}
C {lab_pin.sym} 2020 3200 0 0 {name=l220 sig_type=std_logic lab=TOP_BP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3000 0 0 {name=MB5BP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 2970 0 0 {name=l221 sig_type=std_logic lab=PULL_BP}
C {lab_pin.sym} 2380 3000 0 0 {name=l222 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 2420 3030 0 0 {name=l223 sig_type=std_logic lab=BOTTOM_BP}
C {lab_pin.sym} 2420 3000 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3200 0 0 {name=MB6BP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 3170 0 0 {name=l225 sig_type=std_logic lab=PULL_BP}
C {lab_pin.sym} 2380 3200 0 0 {name=l226 sig_type=std_logic lab=GATE_BP}
C {lab_pin.sym} 2420 3230 0 0 {name=l227 sig_type=std_logic lab=BOTTOM_BP}
C {lab_pin.sym} 2420 3200 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MB7BP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 3030 0 0 {name=l229 sig_type=std_logic lab=PULL_BP}
C {lab_pin.sym} 2780 3000 0 0 {name=l230 sig_type=std_logic lab=GATE_BP}
C {lab_pin.sym} 2820 2970 0 0 {name=l231 sig_type=std_logic lab=TOP_BP}
C {lab_pin.sym} 2820 3000 0 0 {name=l232 sig_type=std_logic lab=TOP_BP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3200 0 0 {name=MB8BP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 3230 0 0 {name=l233 sig_type=std_logic lab=PULL_BP}
C {lab_pin.sym} 2780 3200 0 0 {name=l234 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 2820 3170 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 3200 0 0 {name=l236 sig_type=std_logic lab=TOP_BP}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3000 0 0 {name=MB9BP l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 2970 0 0 {name=l237 sig_type=std_logic lab=GATE_BP}
C {lab_pin.sym} 3180 3000 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 3030 0 0 {name=l239 sig_type=std_logic lab=STACK_BP}
C {lab_pin.sym} 3220 3000 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3200 0 0 {name=MB10BP l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 3170 0 0 {name=l241 sig_type=std_logic lab=STACK_BP}
C {lab_pin.sym} 3180 3200 0 0 {name=l242 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 3220 3230 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 3200 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MSNBN l=0.13u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=16.32p ad=16.32p ps=96.68u pd=96.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3670 0 0 {name=l245 sig_type=std_logic lab=HBN}
C {lab_pin.sym} -20 3700 0 0 {name=l246 sig_type=std_logic lab=GATE_BN}
C {lab_pin.sym} 20 3730 0 0 {name=l247 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 20 3700 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MSPBN l=0.13u w=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=16.32p ad=16.32p ps=96.68u pd=96.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3930 0 0 {name=l249 sig_type=std_logic lab=HBN}
C {lab_pin.sym} -20 3900 0 0 {name=l250 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 20 3870 0 0 {name=l251 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 20 3900 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 3700 0 0 {name=CHBN model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 3670 0 0 {name=l253 sig_type=std_logic lab=HBN}
C {lab_pin.sym} 800 3730 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 3700 0 0 {name=CBBN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3670 0 0 {name=l255 sig_type=std_logic lab=TOP_BN}
C {lab_pin.sym} 1200 3730 0 0 {name=l256 sig_type=std_logic lab=BOTTOM_BN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3700 0 0 {name=MB1BN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 3670 0 0 {name=l257 sig_type=std_logic lab=BOTTOM_BN}
C {lab_pin.sym} 1580 3700 0 0 {name=l258 sig_type=std_logic lab=GROUND_B}
C {lab_pin.sym} 1620 3730 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 3700 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3900 0 0 {name=MB2BN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 3930 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 3900 0 0 {name=l262 sig_type=std_logic lab=GATE_BN}
C {lab_pin.sym} 1620 3870 0 0 {name=l263 sig_type=std_logic lab=TOP_BN}
C {lab_pin.sym} 1620 3900 0 0 {name=l264 sig_type=std_logic lab=TOP_BN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3700 0 0 {name=MB3BN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 3670 0 0 {name=l265 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1980 3700 0 0 {name=l266 sig_type=std_logic lab=GATE_BN}
C {lab_pin.sym} 2020 3730 0 0 {name=l267 sig_type=std_logic lab=BOTTOM_BN}
C {lab_pin.sym} 2020 3700 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3900 0 0 {name=MB4BN l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 3930 0 0 {name=l269 sig_type=std_logic lab=GATE_BN}
C {lab_pin.sym} 1980 3900 0 0 {name=l270 sig_type=std_logic lab=PULL_BN}
C {lab_pin.sym} 2020 3870 0 0 {name=l271 sig_type=std_logic lab=TOP_BN}
C {lab_pin.sym} 2020 3900 0 0 {name=l272 sig_type=std_logic lab=TOP_BN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3700 0 0 {name=MB5BN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 3670 0 0 {name=l273 sig_type=std_logic lab=PULL_BN}
C {lab_pin.sym} 2380 3700 0 0 {name=l274 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 2420 3730 0 0 {name=l275 sig_type=std_logic lab=BOTTOM_BN}
C {lab_pin.sym} 2420 3700 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3900 0 0 {name=MB6BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 3870 0 0 {name=l277 sig_type=std_logic lab=PULL_BN}
C {lab_pin.sym} 2380 3900 0 0 {name=l278 sig_type=std_logic lab=GATE_BN}
C {lab_pin.sym} 2420 3930 0 0 {name=l279 sig_type=std_logic lab=BOTTOM_BN}
C {lab_pin.sym} 2420 3900 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3700 0 0 {name=MB7BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 3730 0 0 {name=l281 sig_type=std_logic lab=PULL_BN}
C {lab_pin.sym} 2780 3700 0 0 {name=l282 sig_type=std_logic lab=GATE_BN}
C {lab_pin.sym} 2820 3670 0 0 {name=l283 sig_type=std_logic lab=TOP_BN}
C {lab_pin.sym} 2820 3700 0 0 {name=l284 sig_type=std_logic lab=TOP_BN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3900 0 0 {name=MB8BN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 3930 0 0 {name=l285 sig_type=std_logic lab=PULL_BN}
C {lab_pin.sym} 2780 3900 0 0 {name=l286 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 2820 3870 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 3900 0 0 {name=l288 sig_type=std_logic lab=TOP_BN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3700 0 0 {name=MB9BN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 3670 0 0 {name=l289 sig_type=std_logic lab=GATE_BN}
C {lab_pin.sym} 3180 3700 0 0 {name=l290 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 3730 0 0 {name=l291 sig_type=std_logic lab=STACK_BN}
C {lab_pin.sym} 3220 3700 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3900 0 0 {name=MB10BN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 3870 0 0 {name=l293 sig_type=std_logic lab=STACK_BN}
C {lab_pin.sym} 3180 3900 0 0 {name=l294 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 3220 3930 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 3900 0 0 {name=l296 sig_type=std_logic lab=VSS}
