* Forswap decision bank: set-only latches for one channel's decisions, mode and run flag
.subckt forswap_bank GATE CLR BF DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 M RAN VDD VSS

* Each bit is Q = nor2(a21oi(D, GATE, Q), CLR): set while D and GATE are
* high, held after either falls, cleared while CLR is high (clear wins).

* HIGH DECISIONS
xsp1 SP1 DP1 GATE P1 VDD VSS sg13g2_a21oi_1
xp1 P1 SP1 CLR VDD VSS sg13g2_nor2_1
xsp2 SP2 DP2 GATE P2 VDD VSS sg13g2_a21oi_1
xp2 P2 SP2 CLR VDD VSS sg13g2_nor2_1
xsp3 SP3 DP3 GATE P3 VDD VSS sg13g2_a21oi_1
xp3 P3 SP3 CLR VDD VSS sg13g2_nor2_1
xsp4 SP4 DP4 GATE P4 VDD VSS sg13g2_a21oi_1
xp4 P4 SP4 CLR VDD VSS sg13g2_nor2_1
xsp5 SP5 DP5 GATE P5 VDD VSS sg13g2_a21oi_1
xp5 P5 SP5 CLR VDD VSS sg13g2_nor2_1
xsp6 SP6 DP6 GATE P6 VDD VSS sg13g2_a21oi_1
xp6 P6 SP6 CLR VDD VSS sg13g2_nor2_1
xsp7 SP7 DP7 GATE P7 VDD VSS sg13g2_a21oi_1
xp7 P7 SP7 CLR VDD VSS sg13g2_nor2_1
xsp8 SP8 DP8 GATE P8 VDD VSS sg13g2_a21oi_1
xp8 P8 SP8 CLR VDD VSS sg13g2_nor2_1
xsp9 SP9 DP9 GATE P9 VDD VSS sg13g2_a21oi_1
xp9 P9 SP9 CLR VDD VSS sg13g2_nor2_1
xsp10 SP10 DP10 GATE P10 VDD VSS sg13g2_a21oi_1
xp10 P10 SP10 CLR VDD VSS sg13g2_nor2_1
xsp11 SP11 DP11 GATE P11 VDD VSS sg13g2_a21oi_1
xp11 P11 SP11 CLR VDD VSS sg13g2_nor2_1
xsp12 SP12 DP12 GATE P12 VDD VSS sg13g2_a21oi_1
xp12 P12 SP12 CLR VDD VSS sg13g2_nor2_1
xsp13 SP13 DP13 GATE P13 VDD VSS sg13g2_a21oi_1
xp13 P13 SP13 CLR VDD VSS sg13g2_nor2_1
xsp14 SP14 DP14 GATE P14 VDD VSS sg13g2_a21oi_1
xp14 P14 SP14 CLR VDD VSS sg13g2_nor2_1
xsp15 SP15 DP15 GATE P15 VDD VSS sg13g2_a21oi_1
xp15 P15 SP15 CLR VDD VSS sg13g2_nor2_1

* LOW DECISIONS
xsn1 SN1 DN1 GATE N1 VDD VSS sg13g2_a21oi_1
xn1 N1 SN1 CLR VDD VSS sg13g2_nor2_1
xsn2 SN2 DN2 GATE N2 VDD VSS sg13g2_a21oi_1
xn2 N2 SN2 CLR VDD VSS sg13g2_nor2_1
xsn3 SN3 DN3 GATE N3 VDD VSS sg13g2_a21oi_1
xn3 N3 SN3 CLR VDD VSS sg13g2_nor2_1
xsn4 SN4 DN4 GATE N4 VDD VSS sg13g2_a21oi_1
xn4 N4 SN4 CLR VDD VSS sg13g2_nor2_1
xsn5 SN5 DN5 GATE N5 VDD VSS sg13g2_a21oi_1
xn5 N5 SN5 CLR VDD VSS sg13g2_nor2_1
xsn6 SN6 DN6 GATE N6 VDD VSS sg13g2_a21oi_1
xn6 N6 SN6 CLR VDD VSS sg13g2_nor2_1
xsn7 SN7 DN7 GATE N7 VDD VSS sg13g2_a21oi_1
xn7 N7 SN7 CLR VDD VSS sg13g2_nor2_1
xsn8 SN8 DN8 GATE N8 VDD VSS sg13g2_a21oi_1
xn8 N8 SN8 CLR VDD VSS sg13g2_nor2_1
xsn9 SN9 DN9 GATE N9 VDD VSS sg13g2_a21oi_1
xn9 N9 SN9 CLR VDD VSS sg13g2_nor2_1
xsn10 SN10 DN10 GATE N10 VDD VSS sg13g2_a21oi_1
xn10 N10 SN10 CLR VDD VSS sg13g2_nor2_1
xsn11 SN11 DN11 GATE N11 VDD VSS sg13g2_a21oi_1
xn11 N11 SN11 CLR VDD VSS sg13g2_nor2_1
xsn12 SN12 DN12 GATE N12 VDD VSS sg13g2_a21oi_1
xn12 N12 SN12 CLR VDD VSS sg13g2_nor2_1
xsn13 SN13 DN13 GATE N13 VDD VSS sg13g2_a21oi_1
xn13 N13 SN13 CLR VDD VSS sg13g2_nor2_1
xsn14 SN14 DN14 GATE N14 VDD VSS sg13g2_a21oi_1
xn14 N14 SN14 CLR VDD VSS sg13g2_nor2_1
xsn15 SN15 DN15 GATE N15 VDD VSS sg13g2_a21oi_1
xn15 N15 SN15 CLR VDD VSS sg13g2_nor2_1

* MODE AND RUN FLAG
xsm SM BF GATE M VDD VSS sg13g2_a21oi_1
xm M SM CLR VDD VSS sg13g2_nor2_1
xsran SRAN GATE RAN VDD VSS sg13g2_nor2_1
xran RAN SRAN CLR VDD VSS sg13g2_nor2_1
.ends forswap_bank
