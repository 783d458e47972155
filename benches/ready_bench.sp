Forswap ready logic and both decision banks alone, DONE swept across the clock edges

* Calibration runs with an 8 ns clock: a search from an idle array that
* overruns the next edge, then the flash that follows it. It measures how
* long DONE follows the leaf decision in a search (lags, ns) and in a flash
* (lagf), and how long after DONE the mode input BUSY falls (lagb). DONE is
* the fall of SEARCH_N in a search and of FLASH_N in a flash. The sweep
* then sets, for each edge n, the time at which conversion n is to raise
* DONE (TAB, ns). Its leaf comparators decide lags or lagf before that, as
* BFL shows the mode. DONE is aimed 40 ps apart from 50 ps before to 110 ps
* after the next rising edge, and the same across the next falling edge,
* because a flash lands up to 100 ps ahead of its aim at ss_cold and about
* 35 ps behind it at ss_hot, and each side of an edge must still be reached.
* BUSY is aimed 180 and 170 ps before and 20 and 150 ps after the next rising
* edge, across the closing of BFLI (the two outcomes of the mode sample). It
* falls up to 100 ps ahead of its aim at ss_cold, and only after a flash
* does it land near its aim at the slow corners, because a search there ends
* later than the early aims.
* Every other comparator decides tdfast after it fires. A conversion that
* starts late still lands on its target.
* The parameters below are the calibration's, so its run needs no reset. The
* sweep sets its own and then resets.
.param tclk=8n ten=2n tfirst=4n nedges=34 tdfast=0.1 treset=0.1
.param lags=0 lagf=0 lagb=1.0 lagi=1.0
.param tabzero={tfirst*1e9+8.4} tabone={tfirst*1e9+12.5}
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam tabcal={tabzero}
.csparam tabflash={tabone}
.csparam nedges={nedges}

* SUPPLY
Vdd VDD 0 {vdd}

* CLOCK AND ENABLE
* CK is the buffered clock: 50% duty up to edge 16, 45% up to edge 21, 55%
* up to edge 26, then 50% again.
Vck50 ck50 0 PULSE(0 1 {tfirst-25p} 50p 50p {0.50*tclk-50p} {tclk})
Vck45 ck45 0 PULSE(0 1 {tfirst-25p} 50p 50p {0.45*tclk-50p} {tclk})
Vck55 ck55 0 PULSE(0 1 {tfirst-25p} 50p 50p {0.55*tclk-50p} {tclk})
Bck ck_src 0 V = vdd*(time<tfirst+16.8*tclk ? v(ck50) : (time<tfirst+21.8*tclk ? v(ck45) :
+ (time<tfirst+26.8*tclk ? v(ck55) : v(ck50))))
Rck ck_src CK 50
Cck CK 0 20f
Ven en_src 0 PWL(0 0 {ten} 0 {ten+50p} {vdd})
Ren en_src EN 200
Cen EN 0 10f

* SCHEDULE
* Edge n of CK is at tfirst + n tclk, and channel A converts on odd edges.
* Each channel's leaf time (TAB, ns, 0 for none) and held input (V) change
* 0.4 ns before its edges, long after its previous conversion has reset.
* Edges 2 to 5 place BUSY across the next rising edge, 6 to 10 DONE across
* the next rising edge, 11 to 25 DONE across the next falling edge at 50, 45
* and 55% duty, five steps each. Held inputs sit at code centres, code
* (5n + 3) mod 16.
.func st(x, w) = 0.5*(1+tanh(x/w))
Vtaba TABA 0 PWL(0 {tabone}
+ {tfirst+3*tclk-0.4n} {tabone} {tfirst+3*tclk-0.4n+20p} {(tfirst+4*tclk)*1e9-lagb-0.17}
+ {tfirst+5*tclk-0.4n} {(tfirst+4*tclk)*1e9-lagb-0.17} {tfirst+5*tclk-0.4n+20p} {(tfirst+6*tclk)*1e9-lagb+0.15}
+ {tfirst+7*tclk-0.4n} {(tfirst+6*tclk)*1e9-lagb+0.15} {tfirst+7*tclk-0.4n+20p} {(tfirst+8*tclk)*1e9-0.01}
+ {tfirst+9*tclk-0.4n} {(tfirst+8*tclk)*1e9-0.01} {tfirst+9*tclk-0.4n+20p} {(tfirst+10*tclk)*1e9+0.07}
+ {tfirst+11*tclk-0.4n} {(tfirst+10*tclk)*1e9+0.07} {tfirst+11*tclk-0.4n+20p} {(tfirst+12.5*tclk)*1e9-0.05}
+ {tfirst+13*tclk-0.4n} {(tfirst+12.5*tclk)*1e9-0.05} {tfirst+13*tclk-0.4n+20p} {(tfirst+14.5*tclk)*1e9+0.03}
+ {tfirst+15*tclk-0.4n} {(tfirst+14.5*tclk)*1e9+0.03} {tfirst+15*tclk-0.4n+20p} {(tfirst+16.5*tclk)*1e9+0.11}
+ {tfirst+17*tclk-0.4n} {(tfirst+16.5*tclk)*1e9+0.11} {tfirst+17*tclk-0.4n+20p} {(tfirst+18.45*tclk)*1e9-0.01}
+ {tfirst+19*tclk-0.4n} {(tfirst+18.45*tclk)*1e9-0.01} {tfirst+19*tclk-0.4n+20p} {(tfirst+20.45*tclk)*1e9+0.07}
+ {tfirst+21*tclk-0.4n} {(tfirst+20.45*tclk)*1e9+0.07} {tfirst+21*tclk-0.4n+20p} {(tfirst+22.55*tclk)*1e9-0.05}
+ {tfirst+23*tclk-0.4n} {(tfirst+22.55*tclk)*1e9-0.05} {tfirst+23*tclk-0.4n+20p} {(tfirst+24.55*tclk)*1e9+0.03}
+ {tfirst+25*tclk-0.4n} {(tfirst+24.55*tclk)*1e9+0.03} {tfirst+25*tclk-0.4n+20p} {(tfirst+26.55*tclk)*1e9+0.11}
+ {tfirst+27*tclk-0.4n} {(tfirst+26.55*tclk)*1e9+0.11} {tfirst+27*tclk-0.4n+20p} {(tfirst+28.5*tclk)*1e9-lagi+0.09}
+ {tfirst+29*tclk-0.4n} {(tfirst+28.5*tclk)*1e9-lagi+0.09} {tfirst+29*tclk-0.4n+20p} {(tfirst+30.5*tclk)*1e9-lagi-0.03}
+ {tfirst+31*tclk-0.4n} {(tfirst+30.5*tclk)*1e9-lagi-0.03} {tfirst+31*tclk-0.4n+20p} 0)
Vtabb TABB 0 PWL(0 {tabzero}
+ {tfirst+2*tclk-0.4n} {tabzero} {tfirst+2*tclk-0.4n+20p} {(tfirst+3*tclk)*1e9-lagb-0.18}
+ {tfirst+4*tclk-0.4n} {(tfirst+3*tclk)*1e9-lagb-0.18} {tfirst+4*tclk-0.4n+20p} {(tfirst+5*tclk)*1e9-lagb+0.02}
+ {tfirst+6*tclk-0.4n} {(tfirst+5*tclk)*1e9-lagb+0.02} {tfirst+6*tclk-0.4n+20p} {(tfirst+7*tclk)*1e9-0.05}
+ {tfirst+8*tclk-0.4n} {(tfirst+7*tclk)*1e9-0.05} {tfirst+8*tclk-0.4n+20p} {(tfirst+9*tclk)*1e9+0.03}
+ {tfirst+10*tclk-0.4n} {(tfirst+9*tclk)*1e9+0.03} {tfirst+10*tclk-0.4n+20p} {(tfirst+11*tclk)*1e9+0.11}
+ {tfirst+12*tclk-0.4n} {(tfirst+11*tclk)*1e9+0.11} {tfirst+12*tclk-0.4n+20p} {(tfirst+13.5*tclk)*1e9-0.01}
+ {tfirst+14*tclk-0.4n} {(tfirst+13.5*tclk)*1e9-0.01} {tfirst+14*tclk-0.4n+20p} {(tfirst+15.5*tclk)*1e9+0.07}
+ {tfirst+16*tclk-0.4n} {(tfirst+15.5*tclk)*1e9+0.07} {tfirst+16*tclk-0.4n+20p} {(tfirst+17.45*tclk)*1e9-0.05}
+ {tfirst+18*tclk-0.4n} {(tfirst+17.45*tclk)*1e9-0.05} {tfirst+18*tclk-0.4n+20p} {(tfirst+19.45*tclk)*1e9+0.03}
+ {tfirst+20*tclk-0.4n} {(tfirst+19.45*tclk)*1e9+0.03} {tfirst+20*tclk-0.4n+20p} {(tfirst+21.45*tclk)*1e9+0.11}
+ {tfirst+22*tclk-0.4n} {(tfirst+21.45*tclk)*1e9+0.11} {tfirst+22*tclk-0.4n+20p} {(tfirst+23.55*tclk)*1e9-0.01}
+ {tfirst+24*tclk-0.4n} {(tfirst+23.55*tclk)*1e9-0.01} {tfirst+24*tclk-0.4n+20p} {(tfirst+25.55*tclk)*1e9+0.07}
+ {tfirst+26*tclk-0.4n} {(tfirst+25.55*tclk)*1e9+0.07} {tfirst+26*tclk-0.4n+20p} 0
+ {tfirst+28*tclk-0.4n} 0 {tfirst+28*tclk-0.4n+20p} {(tfirst+29.5*tclk)*1e9-lagi+0.03}
+ {tfirst+30*tclk-0.4n} {(tfirst+29.5*tclk)*1e9-lagi+0.03} {tfirst+30*tclk-0.4n+20p} {(tfirst+31.5*tclk)*1e9-lagi-0.09}
+ {tfirst+32*tclk-0.4n} {(tfirst+31.5*tclk)*1e9-lagi-0.09} {tfirst+32*tclk-0.4n+20p} 0)
Vvha VHA 0 PWL(0 0.025 {tfirst+3*tclk-0.4n} 0.025 {tfirst+3*tclk-0.4n+20p} -0.275
+ {tfirst+5*tclk-0.4n} -0.275 {tfirst+5*tclk-0.4n+20p} 0.225
+ {tfirst+7*tclk-0.4n} 0.225 {tfirst+7*tclk-0.4n+20p} -0.075
+ {tfirst+9*tclk-0.4n} -0.075 {tfirst+9*tclk-0.4n+20p} -0.375
+ {tfirst+11*tclk-0.4n} -0.375 {tfirst+11*tclk-0.4n+20p} 0.125
+ {tfirst+13*tclk-0.4n} 0.125 {tfirst+13*tclk-0.4n+20p} -0.175
+ {tfirst+15*tclk-0.4n} -0.175 {tfirst+15*tclk-0.4n+20p} 0.325
+ {tfirst+17*tclk-0.4n} 0.325 {tfirst+17*tclk-0.4n+20p} 0.025
+ {tfirst+19*tclk-0.4n} 0.025 {tfirst+19*tclk-0.4n+20p} -0.275
+ {tfirst+21*tclk-0.4n} -0.275 {tfirst+21*tclk-0.4n+20p} 0.225
+ {tfirst+23*tclk-0.4n} 0.225 {tfirst+23*tclk-0.4n+20p} -0.075
+ {tfirst+25*tclk-0.4n} -0.075 {tfirst+25*tclk-0.4n+20p} -0.375
+ {tfirst+27*tclk-0.4n} -0.375 {tfirst+27*tclk-0.4n+20p} 0.125
+ {tfirst+29*tclk-0.4n} 0.125 {tfirst+29*tclk-0.4n+20p} -0.175
+ {tfirst+31*tclk-0.4n} -0.175 {tfirst+31*tclk-0.4n+20p} 0.325
+ {tfirst+33*tclk-0.4n} 0.325 {tfirst+33*tclk-0.4n+20p} 0.025)
Vvhb VHB 0 PWL(0 -0.225 {tfirst+2*tclk-0.4n} -0.225 {tfirst+2*tclk-0.4n+20p} 0.275
+ {tfirst+4*tclk-0.4n} 0.275 {tfirst+4*tclk-0.4n+20p} -0.025
+ {tfirst+6*tclk-0.4n} -0.025 {tfirst+6*tclk-0.4n+20p} -0.325
+ {tfirst+8*tclk-0.4n} -0.325 {tfirst+8*tclk-0.4n+20p} 0.175
+ {tfirst+10*tclk-0.4n} 0.175 {tfirst+10*tclk-0.4n+20p} -0.125
+ {tfirst+12*tclk-0.4n} -0.125 {tfirst+12*tclk-0.4n+20p} 0.375
+ {tfirst+14*tclk-0.4n} 0.375 {tfirst+14*tclk-0.4n+20p} 0.075
+ {tfirst+16*tclk-0.4n} 0.075 {tfirst+16*tclk-0.4n+20p} -0.225
+ {tfirst+18*tclk-0.4n} -0.225 {tfirst+18*tclk-0.4n+20p} 0.275
+ {tfirst+20*tclk-0.4n} 0.275 {tfirst+20*tclk-0.4n+20p} -0.025
+ {tfirst+22*tclk-0.4n} -0.025 {tfirst+22*tclk-0.4n+20p} -0.325
+ {tfirst+24*tclk-0.4n} -0.325 {tfirst+24*tclk-0.4n+20p} 0.175
+ {tfirst+26*tclk-0.4n} 0.175 {tfirst+26*tclk-0.4n+20p} -0.125
+ {tfirst+28*tclk-0.4n} -0.125 {tfirst+28*tclk-0.4n+20p} 0.375
+ {tfirst+30*tclk-0.4n} 0.375 {tfirst+30*tclk-0.4n+20p} 0.075
+ {tfirst+32*tclk-0.4n} 0.075 {tfirst+32*tclk-0.4n+20p} -0.225)

* COMPARATOR STAND-IN, READY LOGIC, BANKS AND LOADS
.include $ROOT/benches/ready_fixture.spi

xc1 CKA1 CKB1 DP1 DN1 VHA VHB TABA TABB BFL standin thr=-0.35 leaf=1
xc2 CKA2 CKB2 DP2 DN2 VHA VHB TABA TABB BFL standin thr=-0.30
xc3 CKA3 CKB3 DP3 DN3 VHA VHB TABA TABB BFL standin thr=-0.25 leaf=1
xc4 CKA4 CKB4 DP4 DN4 VHA VHB TABA TABB BFL standin thr=-0.20
xc5 CKA5 CKB5 DP5 DN5 VHA VHB TABA TABB BFL standin thr=-0.15 leaf=1
xc6 CKA6 CKB6 DP6 DN6 VHA VHB TABA TABB BFL standin thr=-0.10
xc7 CKA7 CKB7 DP7 DN7 VHA VHB TABA TABB BFL standin thr=-0.05 leaf=1
xc8 CKA8 CKB8 DP8 DN8 VHA VHB TABA TABB BFL standin thr=0
xc9 CKA9 CKB9 DP9 DN9 VHA VHB TABA TABB BFL standin thr=0.05 leaf=1
xc10 CKA10 CKB10 DP10 DN10 VHA VHB TABA TABB BFL standin thr=0.10
xc11 CKA11 CKB11 DP11 DN11 VHA VHB TABA TABB BFL standin thr=0.15 leaf=1
xc12 CKA12 CKB12 DP12 DN12 VHA VHB TABA TABB BFL standin thr=0.20
xc13 CKA13 CKB13 DP13 DN13 VHA VHB TABA TABB BFL standin thr=0.25 leaf=1
xc14 CKA14 CKB14 DP14 DN14 VHA VHB TABA TABB BFL standin thr=0.30
xc15 CKA15 CKB15 DP15 DN15 VHA VHB TABA TABB BFL standin thr=0.35 leaf=1


.save v(CK) v(ARM) v(EN) v(GA) v(GB) v(CLRA) v(CLRB) v(BFL)
+ v(xrdy.go) v(xrdy.goa) v(xrdy.gob) v(xrdy.firea_n) v(xrdy.fireb_n) v(xrdy.search_n) v(xrdy.flash_n) v(xrdy.idle) v(xrdy.busy)
+ v(MA) v(MB) v(RANA) v(RANB) v(VHA) v(VHB)
+ v(xrdy.v1_n) v(xrdy.v2_n) v(xrdy.v3_n) v(xrdy.v4_n) v(xrdy.v5_n) v(xrdy.v6_n) v(xrdy.v7_n) v(xrdy.v8_n)
+ v(xrdy.v9_n) v(xrdy.v10_n) v(xrdy.v11_n) v(xrdy.v12_n) v(xrdy.v13_n) v(xrdy.v14_n) v(xrdy.v15_n)
+ v(CKA1) v(CKA2) v(CKA3) v(CKA4) v(CKA5) v(CKA6) v(CKA7) v(CKA8) v(CKA9) v(CKA10) v(CKA11) v(CKA12) v(CKA13) v(CKA14) v(CKA15)
+ v(CKB1) v(CKB2) v(CKB3) v(CKB4) v(CKB5) v(CKB6) v(CKB7) v(CKB8) v(CKB9) v(CKB10) v(CKB11) v(CKB12) v(CKB13) v(CKB14) v(CKB15)
+ v(DP1) v(DP2) v(DP3) v(DP4) v(DP5) v(DP6) v(DP7) v(DP8) v(DP9) v(DP10) v(DP11) v(DP12) v(DP13) v(DP14) v(DP15)
+ v(DN1) v(DN2) v(DN3) v(DN4) v(DN5) v(DN6) v(DN7) v(DN8) v(DN9) v(DN10) v(DN11) v(DN12) v(DN13) v(DN14) v(DN15)
+ v(PA1) v(PA2) v(PA3) v(PA4) v(PA5) v(PA6) v(PA7) v(PA8) v(PA9) v(PA10) v(PA11) v(PA12) v(PA13) v(PA14) v(PA15)
+ v(NA1) v(NA2) v(NA3) v(NA4) v(NA5) v(NA6) v(NA7) v(NA8) v(NA9) v(NA10) v(NA11) v(NA12) v(NA13) v(NA14) v(NA15)
+ v(PB1) v(PB2) v(PB3) v(PB4) v(PB5) v(PB6) v(PB7) v(PB8) v(PB9) v(PB10) v(PB11) v(PB12) v(PB13) v(PB14) v(PB15)
+ v(NB1) v(NB2) v(NB3) v(NB4) v(NB5) v(NB6) v(NB7) v(NB8) v(NB9) v(NB10) v(NB11) v(NB12) v(NB13) v(NB14) v(NB15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = vdd/2
let tcal = tfirst+16n
tran 10p $&tcal 0 20p
meas tran doneone when v(xrdy.search_n)=$&half fall=1 td=$&tfirst
meas tran donetwo when v(xrdy.flash_n)=$&half fall=1 td=$&tfirst
meas tran busytwo when v(xrdy.busy)=$&half fall=1 td=$&donetwo
meas tran idletwo when v(xrdy.idle)=$&half rise=1 td=$&donetwo
let lagsearch = doneone*1e9-tabcal
let lagflash = donetwo*1e9-tabflash
let lagbusy = (busytwo-donetwo)*1e9
let lagidle = (idletwo-donetwo)*1e9
echo "calibration: DONE $&lagsearch ns after the leaf in a search, $&lagflash ns in a flash, BUSY falls $&lagbusy ns after DONE, IDLE rises $&lagidle ns after DONE"
alterparam tclk = 4e-9
alterparam tabzero = 0
alterparam tabone = 0
alterparam lags = $&lagsearch
alterparam lagf = $&lagflash
alterparam lagb = $&lagbusy
alterparam lagi = $&lagidle
reset
* The run ends half a period after edge 33, the last that the checks read.
* Conversion 31, the last one checked, has settled by then.
let tstop = tfirst+(nedges-0.5)*4e-9
tran 10p $&tstop 0 20p
wrdata waves.txt all
.endc
.end
