Forswap mode sample taken as the array goes idle at the edge

* Conversion 0 is a channel B search for +375 mV (comparators 8, 12, 14 and
* 15). It ends when DP15 rises at tend, and DP15 falls tstay later, after
* the rest of the search has reset, so the array goes idle a fixed time
* after tend. Conversion 1 starts on channel A at edge 1 for -375 mV and
* takes its mode from BFLI, which closes at the edge on an idle array. tend
* is tbase plus shift ps. A bisection finds the shift at which conversion 1
* turns from a search to a flash, where BUSY falls as BFLI closes, and the
* cases below it on the search side bring the fall of BUSY nearer and nearer to
* the closing. Every case writes its waves to caseN.txt for forswap.mode.
.param tclk=5n ten=0.5n tfirst=1.5n tdfast=0.1 treset=0.1 lags=0 lagf=0
.param tbase=4.15n shift=0 tstay=1.2n
.param tend={tbase+shift*1p}
.csparam vdd={vdd}
.csparam tmode={tfirst+tclk+1n}
.func st(x, w) = 0.5*(1+tanh(x/w))

* SUPPLY, CLOCK AND ENABLE
Vdd VDD 0 {vdd}
Vck ck_src 0 PULSE(0 {vdd} {tfirst-25p} 50p 50p {0.5*tclk-50p} {tclk})
Rck ck_src CK 50
Cck CK 0 20f
Ven en_src 0 PWL(0 0 {ten} 0 {ten+50p} {vdd})
Ren en_src EN 200
Cen EN 0 10f

* HELD INPUTS AND THE END OF CONVERSION 0
Vtaba TABA 0 0
Vtabb TABB 0 100
Vvha VHA 0 -0.375
Vvhb VHB 0 0.375
Vend END15 0 PWL(0 0 {tend} 0 {tend+30p} {vdd} {tend+tstay} {vdd} {tend+tstay+30p} 0)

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
xc15 CKA15 CKB15 DP15S DN15 VHA VHB TABA TABB BFL standin thr=0.35 leaf=1
Bdp15 DP15 0 V = max(v(DP15S), v(END15))


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = vdd/2
set n = 0

* CASES
* Shifts in ps from tbase. Cases 0 and 1 are the ends of the bisection and
* must give a search and a flash, which forswap.mode checks from their
* waves. Cases 2 to 12 bisect on the mode, read from BFL while GOA is high.
* Cases 13 to 22 lie below the bisection's search side, a factor of sqrt(2)
* apart from 0.5 to 11 ps. A start waits for BFLI to settle, so each case
* runs until just before edge 2, long enough for a search that starts
* 1.9 ns after edge 1.
set lo = 0
set hi = 800
let step = 0
while step < 23
  if step = 0
    set shiftv = "$lo"
  else
    if step = 1
      set shiftv = "$hi"
    else
      if step < 13
        let next = ($lo + $hi)/2
      else
        let next = $lo - 0.5*exp(0.5*(step - 13)*ln(2))
      end
      set shiftv = "$&next"
    end
  end
  alterparam shift = $shiftv
  reset
  tran 10p 11.45n 0 20p
  meas tran moderead find v(BFL) at=$&tmode
  echo "case $n shift $shiftv ps BFL $&moderead"
  wrdata case{$n}.txt v(CK) v(xrdy.busy) v(xrdy.modeopen) v(xrdy.settled) v(BFL) v(xrdy.idle) v(xrdy.goa) v(MA) v(xrdy.search_n) v(xrdy.flash_n) v(DP8) v(DN8) v(CKA1) v(CKA2) v(CKA3) v(CKA4) v(CKA5) v(CKA6) v(CKA7) v(CKA8) v(CKA9) v(CKA10) v(CKA11) v(CKA12) v(CKA13) v(CKA14) v(CKA15)
  if step > 1
    if step < 13
      if moderead > half
        set hi = "$shiftv"
      else
        set lo = "$shiftv"
      end
    end
  end
  setplot const
  destroy all
  let step = step + 1
  set n = "$&step"
end
echo "cases written: $n"
.endc
.end
