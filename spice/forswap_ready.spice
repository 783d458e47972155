* Forswap ready logic: start, mode, kill, channel, done, idle and firing
.subckt forswap_ready CK ARM EN DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ CKA1 CKA2 CKA3 CKA4 CKA5 CKA6 CKA7 CKA8 CKA9 CKA10 CKA11 CKA12 CKA13 CKA14 CKA15
+ CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15
+ GA GB CLRA CLRB BFL VDD VSS

* CLOCK AND ENABLE
xenn ENN EN VDD VSS sg13g2_inv_1

* ARMED CHANNEL
* Two latches toggle at every rising edge from reset, as the controller's
* ODD does, so ARM high arms channel B and the first start after EN runs on
* channel B. ARMM, the master, already holds the channel of the next edge.
xarmm ARMM ARMQ_N CK EN VDD VSS sg13g2_dllrq_1
xarms ARMQ ARMM CK EN VDD VSS sg13g2_dlhrq_1
xarmn ARMQ_N ARMQ VDD VSS sg13g2_inv_1
* buf_4: the track-phase gates of forswap_th and their wire
xarm ARM ARMQ VDD VSS sg13g2_buf_4

* NEXT AND LAST CHANNEL
* NEXTB copies the master while no start is pending, so the channel of a
* start is known before its edge and held until its GO. LASTB is set by
* GB and cleared by GA or EN low.
xnext NEXTB ARMM PEND EN VDD VSS sg13g2_dllrq_1
xnexta NEXTA NEXTB VDD VSS sg13g2_inv_1
xlastb LASTB GA ENN LASTA VDD VSS sg13g2_nor3_1
xlasta LASTA GB LASTB VDD VSS sg13g2_nor2_1

* START
* A start is due while the next channel differs from the channel of the
* last GO. It is pending from the rising edge until its own GO.
xduea DUEA NEXTA LASTB EN VDD VSS sg13g2_and3_1
xdueb DUEB NEXTB LASTA EN VDD VSS sg13g2_and3_1
xpendan PENDA_N CK PENDA DUEA VDD VSS sg13g2_o21ai_1
xpenda PENDA PENDA_N VDD VSS sg13g2_inv_1
xpendbn PENDB_N CK PENDB DUEB VDD VSS sg13g2_o21ai_1
xpendb PENDB PENDB_N VDD VSS sg13g2_inv_1
xpend PEND PENDA_N PENDB_N VDD VSS sg13g2_nand2_1

* MODE
* BUSY is the array busy or a start pending. BFLI is a pair of nand2_2 set
* and cleared from BUSY while MODEOPEN is high. MODEOPEN falls while GO is
* high, and while CK is high on an idle array, so the mode is BUSY as it
* stood as the edge came. A start pending from this edge rises on BUSY four
* levels after the edge and three after MODEOPEN has fallen. On an array
* still busy at the edge the pending start holds BUSY high until GO, so the
* array going idle later cannot reach the pair. A BUSY that falls as the pair
* closes can leave it undecided for more than 1 ns at ss_cold, so a start
* waits for SETTLED.
xbusy BUSY IDLE PEND_N VDD VSS sg13g2_nand2_1
xpendn PEND_N PEND VDD VSS sg13g2_inv_1
xmodeopen MODEOPEN IDLE CK GO VDD VSS sg13g2_a21oi_1
xbusyn BUSY_N BUSY VDD VSS sg13g2_inv_1
xmodeset MODESET_N BUSY MODEOPEN EN VDD VSS sg13g2_nand3_1
xmodeclr MODECLR_N BUSY_N MODEOPEN ENN VDD VSS sg13g2_a21oi_1
xbfli BFLI MODESET_N BFLI_N VDD VSS sg13g2_nand2_2
xbflin BFLI_N MODECLR_N BFLI VDD VSS sg13g2_nand2_2
* buf_4: fourteen enables, the search end and both banks
xbflb BFL BFLI VDD VSS sg13g2_buf_4
xbfln BFL_N BFLI VDD VSS sg13g2_inv_1

* MODE SETTLED
* Each side of the pair is read by an inverter that trips 0.12 to 0.17 V
* below the pair's metastable level at every corner, so SETTLED stays low
* until one side has fallen clear of it.
* nmos 1u/0.5u: a lower threshold than 0.13u, with 5 fF on the pair
* pmos 0.3u/0.13u: weak, to pull the trip point down
XMFLASH FLASHOK BFLI_N VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPFLASH FLASHOK BFLI_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSEARCH SEARCHOK BFLI VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPSEARCH SEARCHOK BFLI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsettled SETTLED FLASHOK SEARCHOK VDD VSS sg13g2_or2_1

* RESOLVED LINES
* Stand-in for the comparator's VALID output, inverted: each nor2 falls once
* its comparator decides. Active low, the trees below need three stages
* where an or2 line needed five.
* nor2_2: three or four tree inputs, and a fast rise for the idle tree
xv1 V1_N DP1 DN1 VDD VSS sg13g2_nor2_2
xv2 V2_N DP2 DN2 VDD VSS sg13g2_nor2_2
xv3 V3_N DP3 DN3 VDD VSS sg13g2_nor2_2
xv4 V4_N DP4 DN4 VDD VSS sg13g2_nor2_2
xv5 V5_N DP5 DN5 VDD VSS sg13g2_nor2_2
xv6 V6_N DP6 DN6 VDD VSS sg13g2_nor2_2
xv7 V7_N DP7 DN7 VDD VSS sg13g2_nor2_2
xv8 V8_N DP8 DN8 VDD VSS sg13g2_nor2_2
xv9 V9_N DP9 DN9 VDD VSS sg13g2_nor2_2
xv10 V10_N DP10 DN10 VDD VSS sg13g2_nor2_2
xv11 V11_N DP11 DN11 VDD VSS sg13g2_nor2_2
xv12 V12_N DP12 DN12 VDD VSS sg13g2_nor2_2
xv13 V13_N DP13 DN13 VDD VSS sg13g2_nor2_2
xv14 V14_N DP14 DN14 VDD VSS sg13g2_nor2_2
xv15 V15_N DP15 DN15 VDD VSS sg13g2_nor2_2

* DONE
* A search ends on any leaf and a flash on all fifteen. The two ends go
* to the GO latches as separate lines, because one DONE would cost a level.
* In a search never more than four comparators fire, so the flash end
* needs no mode term.
xleaf0 LEAF0 V1_N V3_N V5_N V7_N VDD VSS sg13g2_nand4_1
xleaf1 LEAF1 V9_N V11_N V13_N V15_N VDD VSS sg13g2_nand4_1
xsearch SEARCH_N LEAF0 LEAF1 BFL_N VDD VSS sg13g2_o21ai_1
xall0 ALL0 V1_N V2_N V3_N V4_N VDD VSS sg13g2_nor4_2
xall1 ALL1 V5_N V6_N V7_N V8_N VDD VSS sg13g2_nor4_2
xall2 ALL2 V9_N V10_N V11_N V12_N VDD VSS sg13g2_nor4_2
xall3 ALL3 V13_N V14_N V15_N VDD VSS sg13g2_nor3_2
xflash FLASH_N ALL0 ALL1 ALL2 ALL3 VDD VSS sg13g2_nand4_1

* IDLE
* A tree of two-input gates: four fast levels beat a nand4 into a nor4, whose
* rising output climbs through four PMOS in series (0.29 ns at ss_hot, run
* vv_ss_hot).
xquiet0 QUIET0_N V1_N V2_N VDD VSS sg13g2_nand2_1
xquiet1 QUIET1_N V3_N V4_N VDD VSS sg13g2_nand2_1
xquiet2 QUIET2_N V5_N V6_N VDD VSS sg13g2_nand2_1
xquiet3 QUIET3_N V7_N V8_N VDD VSS sg13g2_nand2_1
xquiet4 QUIET4_N V9_N V10_N VDD VSS sg13g2_nand2_1
xquiet5 QUIET5_N V11_N V12_N VDD VSS sg13g2_nand2_1
xquiet6 QUIET6_N V13_N V14_N VDD VSS sg13g2_nand2_1
xquiet7 QUIET7_N V15_N GO_N VDD VSS sg13g2_nand2_1
xquad0 QUAD0 QUIET0_N QUIET1_N VDD VSS sg13g2_nor2_1
xquad1 QUAD1 QUIET2_N QUIET3_N VDD VSS sg13g2_nor2_1
xquad2 QUAD2 QUIET4_N QUIET5_N VDD VSS sg13g2_nor2_1
xquad3 QUAD3 QUIET6_N QUIET7_N VDD VSS sg13g2_nor2_1
xhalf0 HALF0_N QUAD0 QUAD1 VDD VSS sg13g2_nand2_1
xhalf1 HALF1_N QUAD2 QUAD3 VDD VSS sg13g2_nand2_1
* nor2_2: the busy term and both GO sets
xidle IDLE HALF0_N HALF1_N VDD VSS sg13g2_nor2_2

* KILL
* KILLP is a pulse of one delay cell on the falling edge of CK. It clears
* the GO of the channel that is not armed, so only a conversion left over
* from the previous edge is killed.
xckd CKD CK VDD VSS sg13g2_dlygate4sd2_1
xckdn CKD_N CKD VDD VSS sg13g2_inv_1
xkillp KILLP CK CKD_N VDD VSS sg13g2_nor2_1
xkilla KILLA_N KILLP ARMQ ENN VDD VSS sg13g2_a21oi_1
xkillb KILLB_N KILLP ARMQ_N ENN VDD VSS sg13g2_a21oi_1

* GO LATCHES
* One latch a channel, so the latch that holds is the run channel. The set
* is a level held until GO rises, and every clear wins: DONE, the kill or EN
* low. The kill and SETTLED are in the set term too, through ALLOWA and
* ALLOWB off the start path, so a start that meets the kill or an undecided
* mode waits.
xallowa ALLOWA KILLA_N SETTLED VDD VSS sg13g2_and2_1
xallowb ALLOWB KILLB_N SETTLED VDD VSS sg13g2_and2_1
xseta SETA_N IDLE PENDA ALLOWA VDD VSS sg13g2_nand3_1
xholda HOLDA_N GOA SEARCH_N FLASH_N KILLA_N VDD VSS sg13g2_nand4_1
xgoa GOA SETA_N HOLDA_N VDD VSS sg13g2_nand2_2
xsetb SETB_N IDLE PENDB ALLOWB VDD VSS sg13g2_nand3_1
xholdb HOLDB_N GOB SEARCH_N FLASH_N KILLB_N VDD VSS sg13g2_nand4_1
xgob GOB SETB_N HOLDB_N VDD VSS sg13g2_nand2_2

* GO LINES AND BANK GATES
* Each latch drives two inverters, one for the firing gates and one for its
* bank gate, so the latch sees a light load. The fire lines follow two
* stages after the gate, so a gate has closed before its fire lines fall.
* inv_8 on FIREA_N, FIREB_N: fifteen firing gates, fourteen of them nor2_2,
* about 80 fF (0.29 ns edges with inv_4 at ss_hot, run rv3_ss_hot)
* inv_16 on GA, GB: 31 bank latches and 20 fF of wire in 0.1 ns
xfirea FIREA_N GOA VDD VSS sg13g2_inv_8
xfireb FIREB_N GOB VDD VSS sg13g2_inv_8
xgan GA_N GOA VDD VSS sg13g2_inv_4
xgbn GB_N GOB VDD VSS sg13g2_inv_4
xga GA GA_N VDD VSS sg13g2_inv_16
xgb GB GB_N VDD VSS sg13g2_inv_16
xgo GO GA GB VDD VSS sg13g2_or2_1
xgon GO_N GA GB VDD VSS sg13g2_nor2_1

* BANK CLEARS
* A bank is cleared from the arming of a start on its channel until its GO,
* and while EN is low. A decision that comes while the clear is still high
* is taken as it falls, because a bank bit is set by a level.
xclran CLRA_N PENDA FIREA_N ENN VDD VSS sg13g2_a21oi_1
xclra CLRA CLRA_N VDD VSS sg13g2_inv_8
xclrbn CLRB_N PENDB FIREB_N ENN VDD VSS sg13g2_a21oi_1
xclrb CLRB CLRB_N VDD VSS sg13g2_inv_8

* ENABLES
* Each comparator but 8 is enabled by its parent's decision or by a flash.
xe4 ENABLE4_N DN8 BFL VDD VSS sg13g2_nor2_1
xe12 ENABLE12_N DP8 BFL VDD VSS sg13g2_nor2_1
xe2 ENABLE2_N DN4 BFL VDD VSS sg13g2_nor2_1
xe6 ENABLE6_N DP4 BFL VDD VSS sg13g2_nor2_1
xe10 ENABLE10_N DN12 BFL VDD VSS sg13g2_nor2_1
xe14 ENABLE14_N DP12 BFL VDD VSS sg13g2_nor2_1
xe1 ENABLE1_N DN2 BFL VDD VSS sg13g2_nor2_1
xe3 ENABLE3_N DP2 BFL VDD VSS sg13g2_nor2_1
xe5 ENABLE5_N DN6 BFL VDD VSS sg13g2_nor2_1
xe7 ENABLE7_N DP6 BFL VDD VSS sg13g2_nor2_1
xe9 ENABLE9_N DN10 BFL VDD VSS sg13g2_nor2_1
xe11 ENABLE11_N DP10 BFL VDD VSS sg13g2_nor2_1
xe13 ENABLE13_N DN14 BFL VDD VSS sg13g2_nor2_1
xe15 ENABLE15_N DP14 BFL VDD VSS sg13g2_nor2_1

* FIRING, CHANNEL A
* Comparator 8 fires on GO in both modes. Each line has a buf_16 for a
* 0.1 ns edge on its 105 fF at ss_hot. The gates are nor2_2, so that a flash
* fires the fourteen with comparator 8 and not 0.15 ns after it.
xfa8 GATEA8 FIREA_N VDD VSS sg13g2_inv_1
xfa4 GATEA4 FIREA_N ENABLE4_N VDD VSS sg13g2_nor2_2
xfa12 GATEA12 FIREA_N ENABLE12_N VDD VSS sg13g2_nor2_2
xfa2 GATEA2 FIREA_N ENABLE2_N VDD VSS sg13g2_nor2_2
xfa6 GATEA6 FIREA_N ENABLE6_N VDD VSS sg13g2_nor2_2
xfa10 GATEA10 FIREA_N ENABLE10_N VDD VSS sg13g2_nor2_2
xfa14 GATEA14 FIREA_N ENABLE14_N VDD VSS sg13g2_nor2_2
xfa1 GATEA1 FIREA_N ENABLE1_N VDD VSS sg13g2_nor2_2
xfa3 GATEA3 FIREA_N ENABLE3_N VDD VSS sg13g2_nor2_2
xfa5 GATEA5 FIREA_N ENABLE5_N VDD VSS sg13g2_nor2_2
xfa7 GATEA7 FIREA_N ENABLE7_N VDD VSS sg13g2_nor2_2
xfa9 GATEA9 FIREA_N ENABLE9_N VDD VSS sg13g2_nor2_2
xfa11 GATEA11 FIREA_N ENABLE11_N VDD VSS sg13g2_nor2_2
xfa13 GATEA13 FIREA_N ENABLE13_N VDD VSS sg13g2_nor2_2
xfa15 GATEA15 FIREA_N ENABLE15_N VDD VSS sg13g2_nor2_2
xda1 CKA1 GATEA1 VDD VSS sg13g2_buf_16
xda2 CKA2 GATEA2 VDD VSS sg13g2_buf_16
xda3 CKA3 GATEA3 VDD VSS sg13g2_buf_16
xda4 CKA4 GATEA4 VDD VSS sg13g2_buf_16
xda5 CKA5 GATEA5 VDD VSS sg13g2_buf_16
xda6 CKA6 GATEA6 VDD VSS sg13g2_buf_16
xda7 CKA7 GATEA7 VDD VSS sg13g2_buf_16
xda8 CKA8 GATEA8 VDD VSS sg13g2_buf_16
xda9 CKA9 GATEA9 VDD VSS sg13g2_buf_16
xda10 CKA10 GATEA10 VDD VSS sg13g2_buf_16
xda11 CKA11 GATEA11 VDD VSS sg13g2_buf_16
xda12 CKA12 GATEA12 VDD VSS sg13g2_buf_16
xda13 CKA13 GATEA13 VDD VSS sg13g2_buf_16
xda14 CKA14 GATEA14 VDD VSS sg13g2_buf_16
xda15 CKA15 GATEA15 VDD VSS sg13g2_buf_16

* FIRING, CHANNEL B
xfb8 GATEB8 FIREB_N VDD VSS sg13g2_inv_1
xfb4 GATEB4 FIREB_N ENABLE4_N VDD VSS sg13g2_nor2_2
xfb12 GATEB12 FIREB_N ENABLE12_N VDD VSS sg13g2_nor2_2
xfb2 GATEB2 FIREB_N ENABLE2_N VDD VSS sg13g2_nor2_2
xfb6 GATEB6 FIREB_N ENABLE6_N VDD VSS sg13g2_nor2_2
xfb10 GATEB10 FIREB_N ENABLE10_N VDD VSS sg13g2_nor2_2
xfb14 GATEB14 FIREB_N ENABLE14_N VDD VSS sg13g2_nor2_2
xfb1 GATEB1 FIREB_N ENABLE1_N VDD VSS sg13g2_nor2_2
xfb3 GATEB3 FIREB_N ENABLE3_N VDD VSS sg13g2_nor2_2
xfb5 GATEB5 FIREB_N ENABLE5_N VDD VSS sg13g2_nor2_2
xfb7 GATEB7 FIREB_N ENABLE7_N VDD VSS sg13g2_nor2_2
xfb9 GATEB9 FIREB_N ENABLE9_N VDD VSS sg13g2_nor2_2
xfb11 GATEB11 FIREB_N ENABLE11_N VDD VSS sg13g2_nor2_2
xfb13 GATEB13 FIREB_N ENABLE13_N VDD VSS sg13g2_nor2_2
xfb15 GATEB15 FIREB_N ENABLE15_N VDD VSS sg13g2_nor2_2
xdb1 CKB1 GATEB1 VDD VSS sg13g2_buf_16
xdb2 CKB2 GATEB2 VDD VSS sg13g2_buf_16
xdb3 CKB3 GATEB3 VDD VSS sg13g2_buf_16
xdb4 CKB4 GATEB4 VDD VSS sg13g2_buf_16
xdb5 CKB5 GATEB5 VDD VSS sg13g2_buf_16
xdb6 CKB6 GATEB6 VDD VSS sg13g2_buf_16
xdb7 CKB7 GATEB7 VDD VSS sg13g2_buf_16
xdb8 CKB8 GATEB8 VDD VSS sg13g2_buf_16
xdb9 CKB9 GATEB9 VDD VSS sg13g2_buf_16
xdb10 CKB10 GATEB10 VDD VSS sg13g2_buf_16
xdb11 CKB11 GATEB11 VDD VSS sg13g2_buf_16
xdb12 CKB12 GATEB12 VDD VSS sg13g2_buf_16
xdb13 CKB13 GATEB13 VDD VSS sg13g2_buf_16
xdb14 CKB14 GATEB14 VDD VSS sg13g2_buf_16
xdb15 CKB15 GATEB15 VDD VSS sg13g2_buf_16
.ends forswap_ready
