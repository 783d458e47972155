* Forswap ready logic: start, mode, kill, channel, done, idle and firing
.subckt forswap_ready CK ODD EN DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ CKA1 CKA2 CKA3 CKA4 CKA5 CKA6 CKA7 CKA8 CKA9 CKA10 CKA11 CKA12 CKA13 CKA14 CKA15
+ CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15
+ GA GB CLRA CLRB BFL VDD VSS

* CLOCK AND ENABLE
xckn CKN CK VDD VSS sg13g2_inv_1
xenn ENN EN VDD VSS sg13g2_inv_1

* ARMED CHANNEL
xarm ARMA ARMA_N CK ODD EN VDD VSS sg13g2_dfrbp_1

* NEXT CHANNEL
* ODDM is the master half of the armed flip-flop. NEXT copies it while no
* start is pending, so the channel of the coming edge is in the run latch
* before that edge, and GO waits for no channel logic.
xoddm ODDM ODD CK EN VDD VSS sg13g2_dllrq_1
xnext NEXT ODDM PEND EN VDD VSS sg13g2_dllrq_1

* RUN AND LAST CHANNEL
xrun RUNA NEXT GO EN VDD VSS sg13g2_dllrq_1
xrunb RUNB RUNA VDD VSS sg13g2_inv_1
xlast LASTB RUNB GO EN VDD VSS sg13g2_dlhrq_1
xsame SAME RUNA NEXT VDD VSS sg13g2_xnor2_1

* START
* A start is pending from the rising edge until its GO, while the next
* channel differs from the channel of the last GO. The channel alternates,
* and LASTB resets to channel A because the controller's first ODD is low.
xdiff DIFF NEXT LASTB VDD VSS sg13g2_xnor2_1
xdiffe DIFFE DIFF EN VDD VSS sg13g2_and2_1
xpendn PEND_N CK PEND DIFFE VDD VSS sg13g2_o21ai_1
xpend PEND PEND_N VDD VSS sg13g2_inv_2

* MODE
* BF is transparent while CK is low and holds the sample of the rising edge.
* A start still pending counts as busy, but only before the edge, so the
* start of this edge cannot reach BF.
xpold PENDOLD_N PEND CKN VDD VSS sg13g2_nand2_1
xbusy BUSY IDLE PENDOLD_N VDD VSS sg13g2_nand2_1
xbf BF BUSY CK EN VDD VSS sg13g2_dllrq_1
xbfl BFLI BF GO EN VDD VSS sg13g2_dllrq_1
xbflb BFL BFLI VDD VSS sg13g2_buf_4
xbfln BFLN BFLI VDD VSS sg13g2_inv_1

* RESOLVED
xu1 UNR1 DP1 DN1 VDD VSS sg13g2_nor2_1
xu2 UNR2 DP2 DN2 VDD VSS sg13g2_nor2_1
xu3 UNR3 DP3 DN3 VDD VSS sg13g2_nor2_1
xu4 UNR4 DP4 DN4 VDD VSS sg13g2_nor2_1
xu5 UNR5 DP5 DN5 VDD VSS sg13g2_nor2_1
xu6 UNR6 DP6 DN6 VDD VSS sg13g2_nor2_1
xu7 UNR7 DP7 DN7 VDD VSS sg13g2_nor2_1
xu8 UNR8 DP8 DN8 VDD VSS sg13g2_nor2_1
xu9 UNR9 DP9 DN9 VDD VSS sg13g2_nor2_1
xu10 UNR10 DP10 DN10 VDD VSS sg13g2_nor2_1
xu11 UNR11 DP11 DN11 VDD VSS sg13g2_nor2_1
xu12 UNR12 DP12 DN12 VDD VSS sg13g2_nor2_1
xu13 UNR13 DP13 DN13 VDD VSS sg13g2_nor2_1
xu14 UNR14 DP14 DN14 VDD VSS sg13g2_nor2_1
xu15 UNR15 DP15 DN15 VDD VSS sg13g2_nor2_1

* IDLE
* QUIET rises once every output is low, READY once the run channel has
* settled as well. The three gates after the last output falls are the
* allowance for the comparators' own reset. IDLE also needs GO low and no
* start being set.
xq0 QUIET0_N UNR1 UNR2 UNR3 UNR4 VDD VSS sg13g2_nand4_1
xq1 QUIET1_N UNR5 UNR6 UNR7 UNR8 VDD VSS sg13g2_nand4_1
xq2 QUIET2_N UNR9 UNR10 UNR11 UNR12 VDD VSS sg13g2_nand4_1
xq3 QUIET3_N UNR13 UNR14 UNR15 VDD VSS sg13g2_nand3_1
xr3 READY3_N UNR13 UNR14 UNR15 SAME VDD VSS sg13g2_nand4_1
xquiet QUIET QUIET0_N QUIET1_N QUIET2_N QUIET3_N VDD VSS sg13g2_nor4_2
xready READY QUIET0_N QUIET1_N QUIET2_N READY3_N VDD VSS sg13g2_nor4_2
xidle IDLE QUIET GOQ_N VDD VSS sg13g2_and2_1

* DONE
* A search ends on any leaf, a flash on all fifteen.
xl0 LEAF0_N DP1 DN1 DP3 DN3 VDD VSS sg13g2_nor4_1
xl1 LEAF1_N DP5 DN5 DP7 DN7 VDD VSS sg13g2_nor4_1
xl2 LEAF2_N DP9 DN9 DP11 DN11 VDD VSS sg13g2_nor4_1
xl3 LEAF3_N DP13 DN13 DP15 DN15 VDD VSS sg13g2_nor4_1
xleaf LEAF LEAF0_N LEAF1_N LEAF2_N LEAF3_N VDD VSS sg13g2_nand4_1
xsrch SEARCH_N LEAF BFLN VDD VSS sg13g2_nand2_1
xall0 ALL0 UNR1 UNR2 UNR3 VDD VSS sg13g2_nor3_1
xall1 ALL1 UNR4 UNR5 UNR6 VDD VSS sg13g2_nor3_1
xall2 ALL2 UNR7 UNR8 UNR9 VDD VSS sg13g2_nor3_1
xall3 ALL3 UNR10 UNR11 UNR12 VDD VSS sg13g2_nor3_1
xall4 ALL4 UNR13 UNR14 UNR15 VDD VSS sg13g2_nor3_1
xalla ALLA_N ALL0 ALL1 ALL2 VDD VSS sg13g2_nand3_1
xallb ALLB_N ALL3 ALL4 VDD VSS sg13g2_nand2_1
xall ALL ALLA_N ALLB_N VDD VSS sg13g2_nor2_1
xflash FLASH_N ALL BFLI VDD VSS sg13g2_nand2_1
xdone DONE SEARCH_N FLASH_N VDD VSS sg13g2_nand2_1

* KILL
* KILLP is a pulse of one delay cell on the falling edge of CK, long
* enough for GO's latch to flip (about 0.15 ns at tt). It clears GO
* only while the run channel differs from the armed one, and that ends as
* soon as GO falls and the run latch takes the pending channel. CLR_N also
* holds GO clear while EN is low.
xckd CKD CK VDD VSS sg13g2_dlygate4sd2_1
xckdn CKD_N CKD VDD VSS sg13g2_inv_1
xkillp KILLP CK CKD_N VDD VSS sg13g2_nor2_1
xmis MISMATCH RUNA ARMA VDD VSS sg13g2_xor2_1
xclr CLR_N KILLP MISMATCH ENN VDD VSS sg13g2_a21oi_1

* GO LATCH
* Set by a pending start once the array is ready, cleared by STOP (DONE, the
* kill or EN low). The clear always wins, and the set is a level, so a killed
* start is delayed and never dropped.
xstop STOP SEARCH_N FLASH_N CLR_N VDD VSS sg13g2_nand3_1
xgoqn GOQ_N PEND READY GOQ VDD VSS sg13g2_a21oi_1
xgoq GOQ STOP GOQ_N VDD VSS sg13g2_nor2_2
xgo GO GOQ VDD VSS sg13g2_buf_2

* BANK GATES
* The fire lines are taken from a copy of the gate (GAF, GBF) that switches
* with it, so a gate closes one gate delay before its fire lines fall and
* long before any output resets. Each gate drives 31 bank latches and
* about 110 fF, so it has its own nand2 and an inv_16 for a 0.1 ns edge at
* ss_hot; an inv_16 on the shared nand2 slowed the fire lines by 80 ps.
xgan GA_N GOQ RUNA VDD VSS sg13g2_nand2_2
xgasn GAS_N GOQ RUNA VDD VSS sg13g2_nand2_2
xga GA GAS_N VDD VSS sg13g2_inv_16
xgaf GAF GA_N VDD VSS sg13g2_inv_4
xgbn GB_N GOQ RUNB VDD VSS sg13g2_nand2_2
xgbsn GBS_N GOQ RUNB VDD VSS sg13g2_nand2_2
xgb GB GBS_N VDD VSS sg13g2_inv_16
xgbf GBF GB_N VDD VSS sg13g2_inv_4

* BANK CLEARS
* A bank is cleared from the arming of a start on its channel until its GO,
* and while EN is low. The clear ends as its gate opens. A decision that
* comes while it is still high is taken as it falls, because a bank bit is
* set by a level.
xnextb NEXTB NEXT VDD VSS sg13g2_inv_1
xwaita WAITA NEXT GA_N VDD VSS sg13g2_and2_1
xwaitb WAITB NEXTB GB_N VDD VSS sg13g2_and2_1
xclran CLRA_N PEND WAITA ENN VDD VSS sg13g2_a21oi_1
xclra CLRA CLRA_N VDD VSS sg13g2_inv_8
xclrbn CLRB_N PEND WAITB ENN VDD VSS sg13g2_a21oi_1
xclrb CLRB CLRB_N VDD VSS sg13g2_inv_8

* FIRING, CHANNEL A
* Comparator 8 fires on the gate in both modes; every other comparator on
* its parent's decision or in a flash.
xfa8 CKA8_N GAF VDD VSS sg13g2_inv_2
xfa4 CKA4_N DN8 BFL GAF VDD VSS sg13g2_o21ai_1
xfa12 CKA12_N DP8 BFL GAF VDD VSS sg13g2_o21ai_1
xfa2 CKA2_N DN4 BFL GAF VDD VSS sg13g2_o21ai_1
xfa6 CKA6_N DP4 BFL GAF VDD VSS sg13g2_o21ai_1
xfa10 CKA10_N DN12 BFL GAF VDD VSS sg13g2_o21ai_1
xfa14 CKA14_N DP12 BFL GAF VDD VSS sg13g2_o21ai_1
xfa1 CKA1_N DN2 BFL GAF VDD VSS sg13g2_o21ai_1
xfa3 CKA3_N DP2 BFL GAF VDD VSS sg13g2_o21ai_1
xfa5 CKA5_N DN6 BFL GAF VDD VSS sg13g2_o21ai_1
xfa7 CKA7_N DP6 BFL GAF VDD VSS sg13g2_o21ai_1
xfa9 CKA9_N DN10 BFL GAF VDD VSS sg13g2_o21ai_1
xfa11 CKA11_N DP10 BFL GAF VDD VSS sg13g2_o21ai_1
xfa13 CKA13_N DN14 BFL GAF VDD VSS sg13g2_o21ai_1
xfa15 CKA15_N DP14 BFL GAF VDD VSS sg13g2_o21ai_1
xda1 CKA1 CKA1_N VDD VSS sg13g2_inv_4
xda2 CKA2 CKA2_N VDD VSS sg13g2_inv_4
xda3 CKA3 CKA3_N VDD VSS sg13g2_inv_4
xda4 CKA4 CKA4_N VDD VSS sg13g2_inv_4
xda5 CKA5 CKA5_N VDD VSS sg13g2_inv_4
xda6 CKA6 CKA6_N VDD VSS sg13g2_inv_4
xda7 CKA7 CKA7_N VDD VSS sg13g2_inv_4
xda8 CKA8 CKA8_N VDD VSS sg13g2_inv_4
xda9 CKA9 CKA9_N VDD VSS sg13g2_inv_4
xda10 CKA10 CKA10_N VDD VSS sg13g2_inv_4
xda11 CKA11 CKA11_N VDD VSS sg13g2_inv_4
xda12 CKA12 CKA12_N VDD VSS sg13g2_inv_4
xda13 CKA13 CKA13_N VDD VSS sg13g2_inv_4
xda14 CKA14 CKA14_N VDD VSS sg13g2_inv_4
xda15 CKA15 CKA15_N VDD VSS sg13g2_inv_4

* FIRING, CHANNEL B
xfb8 CKB8_N GBF VDD VSS sg13g2_inv_2
xfb4 CKB4_N DN8 BFL GBF VDD VSS sg13g2_o21ai_1
xfb12 CKB12_N DP8 BFL GBF VDD VSS sg13g2_o21ai_1
xfb2 CKB2_N DN4 BFL GBF VDD VSS sg13g2_o21ai_1
xfb6 CKB6_N DP4 BFL GBF VDD VSS sg13g2_o21ai_1
xfb10 CKB10_N DN12 BFL GBF VDD VSS sg13g2_o21ai_1
xfb14 CKB14_N DP12 BFL GBF VDD VSS sg13g2_o21ai_1
xfb1 CKB1_N DN2 BFL GBF VDD VSS sg13g2_o21ai_1
xfb3 CKB3_N DP2 BFL GBF VDD VSS sg13g2_o21ai_1
xfb5 CKB5_N DN6 BFL GBF VDD VSS sg13g2_o21ai_1
xfb7 CKB7_N DP6 BFL GBF VDD VSS sg13g2_o21ai_1
xfb9 CKB9_N DN10 BFL GBF VDD VSS sg13g2_o21ai_1
xfb11 CKB11_N DP10 BFL GBF VDD VSS sg13g2_o21ai_1
xfb13 CKB13_N DN14 BFL GBF VDD VSS sg13g2_o21ai_1
xfb15 CKB15_N DP14 BFL GBF VDD VSS sg13g2_o21ai_1
xdb1 CKB1 CKB1_N VDD VSS sg13g2_inv_4
xdb2 CKB2 CKB2_N VDD VSS sg13g2_inv_4
xdb3 CKB3 CKB3_N VDD VSS sg13g2_inv_4
xdb4 CKB4 CKB4_N VDD VSS sg13g2_inv_4
xdb5 CKB5 CKB5_N VDD VSS sg13g2_inv_4
xdb6 CKB6 CKB6_N VDD VSS sg13g2_inv_4
xdb7 CKB7 CKB7_N VDD VSS sg13g2_inv_4
xdb8 CKB8 CKB8_N VDD VSS sg13g2_inv_4
xdb9 CKB9 CKB9_N VDD VSS sg13g2_inv_4
xdb10 CKB10 CKB10_N VDD VSS sg13g2_inv_4
xdb11 CKB11 CKB11_N VDD VSS sg13g2_inv_4
xdb12 CKB12 CKB12_N VDD VSS sg13g2_inv_4
xdb13 CKB13 CKB13_N VDD VSS sg13g2_inv_4
xdb14 CKB14 CKB14_N VDD VSS sg13g2_inv_4
xdb15 CKB15 CKB15_N VDD VSS sg13g2_inv_4
.ends forswap_ready
