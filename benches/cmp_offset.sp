Forswap comparator offset by bisection, comparators 15, 1 and 8 on both channels

.options klu

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp refp_src 0 {vrefp}
Rrefp refp_src VREFP 25
Vrefn refn_src 0 {vrefn}
Rrefn refn_src VREFN 25
Ven en_src 0 {vdd}
Ren en_src EN 100

* HELD INPUTS
Vhp hp_src 0 {vcm}
Rhp hp_src HAP 25
Chp HAP 0 3p
Vhn hn_src 0 {vcm}
Rhn hn_src HAN 25
Chn HAN 0 3p
Vhbp hbp_src 0 {vcm - 0.2}
Rhbp hbp_src HBP 25
Chbp HBP 0 3p
Vhbn hbn_src 0 {vcm + 0.2}
Rhbn hbn_src HBN 25
Chbn HBN 0 3p

* FIRE LINES
* Each line is fired as in forswap_ready. GO drives an inv_8 onto FIRE_N,
* which carries fourteen more firing gates and its wire, and the line's own
* firing gate drives its buf_16. Comparators 1 and 15 take the nor2_2 of a
* search child with its enable low, comparator 8 the inv_1.
.subckt fire_outer GO CK VDD VSS
Xfire FIRE_N GO VDD VSS sg13g2_inv_8
Cfire FIRE_N VSS 75f
Xgate GATE FIRE_N VSS VDD VSS sg13g2_nor2_2
Xdrive CK GATE VDD VSS sg13g2_buf_16
Cwire CK VSS 8f
.ends fire_outer

.subckt fire_centre GO CK VDD VSS
Xfire FIRE_N GO VDD VSS sg13g2_inv_8
Cfire FIRE_N VSS 75f
Xgate GATE FIRE_N VDD VSS sg13g2_inv_1
Xdrive CK GATE VDD VSS sg13g2_buf_16
Cwire CK VSS 8f
.ends fire_centre

* Firing for 2.1 ns leaves the drawn comparator time to decide at the last
* steps of the bisection at ss_cold, and the 0.85 ns after it time to reset.
Vgo go 0 PULSE(0 {vdd} 0.1n 50p 50p 2.1n 3n)
Vsela15 sela15 0 0
Vsela1 sela1 0 0
Vsela8 sela8 0 0
Vselb15 selb15 0 0
Vselb1 selb1 0 0
Vselb8 selb8 0 0
Bgoa15 goa15 0 V = v(go)*v(sela15)
Bgoa1 goa1 0 V = v(go)*v(sela1)
Bgoa8 goa8 0 V = v(go)*v(sela8)
Bgob15 gob15 0 V = v(go)*v(selb15)
Bgob1 gob1 0 V = v(go)*v(selb1)
Bgob8 gob8 0 V = v(go)*v(selb8)
Xfa15 goa15 CKA15 VDD VSS fire_outer
Xfa1 goa1 CKA1 VDD VSS fire_outer
Xfa8 goa8 CKA8 VDD VSS fire_centre
Xfb15 gob15 CKB15 VDD VSS fire_outer
Xfb1 gob1 CKB1 VDD VSS fire_outer
Xfb8 gob8 CKB8 VDD VSS fire_centre

* ARRAY
Xarray CKA1 0 0 0 0 0 0 CKA8 0 0 0 0 0 0 CKA15
+ CKB1 0 0 0 0 0 0 CKB8 0 0 0 0 0 0 CKB15
+ HAP HAN HBP HBN VREFP VREFN EN
+ DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ VDD VSS forswap_array

* DECISION LOADS
* The gates of forswap_ready and both banks on each output, and its wire.
* A bank's gate input follows the GO of its own channel's line, and its bit
* stays clear. The enables of comparators 4 and 12 are in search mode (BFL
* low), where they follow comparator 8.
Xvalid1 V1_N DP1 DN1 VDD VSS sg13g2_nor2_2
Xvalid8 V8_N DP8 DN8 VDD VSS sg13g2_nor2_2
Xvalid15 V15_N DP15 DN15 VDD VSS sg13g2_nor2_2
Xenable4 ENABLE4_N DN8 VSS VDD VSS sg13g2_nor2_1
Xenable12 ENABLE12_N DP8 VSS VDD VSS sg13g2_nor2_1
Xsetap1 SETAP1 DP1 goa1 VSS VDD VSS sg13g2_a21oi_1
Xsetan1 SETAN1 DN1 goa1 VSS VDD VSS sg13g2_a21oi_1
Xsetbp1 SETBP1 DP1 gob1 VSS VDD VSS sg13g2_a21oi_1
Xsetbn1 SETBN1 DN1 gob1 VSS VDD VSS sg13g2_a21oi_1
Xsetap8 SETAP8 DP8 goa8 VSS VDD VSS sg13g2_a21oi_1
Xsetan8 SETAN8 DN8 goa8 VSS VDD VSS sg13g2_a21oi_1
Xsetbp8 SETBP8 DP8 gob8 VSS VDD VSS sg13g2_a21oi_1
Xsetbn8 SETBN8 DN8 gob8 VSS VDD VSS sg13g2_a21oi_1
Xsetap15 SETAP15 DP15 goa15 VSS VDD VSS sg13g2_a21oi_1
Xsetan15 SETAN15 DN15 goa15 VSS VDD VSS sg13g2_a21oi_1
Xsetbp15 SETBP15 DP15 gob15 VSS VDD VSS sg13g2_a21oi_1
Xsetbn15 SETBN15 DN15 gob15 VSS VDD VSS sg13g2_a21oi_1
Cdp1 DP1 VSS 8f
Cdn1 DN1 VSS 8f
Cdp8 DP8 VSS 8f
Cdn8 DN8 VSS 8f
Cdp15 DP15 VSS 8f
Cdn15 DN15 VSS 8f

.control
set num_threads=1
save v(dp15) v(dn15) v(dp1) v(dn1) v(dp8) v(dn8)

stop when time > 0.05n
tran 50p 65n
let vcm = @vhp[dc]
let vhalf = @vdd[dc]/2
let lsb = (@vrefp[dc] - @vrefn[dc])/8
let period = 3e-9
let good = 1
let cycle = 0

* BISECTION
* Entries 0 to 2 are comparators 15, 1 and 8 on channel A, entries 3 to 5 the same on channel B.
* Each phase searches one comparator on each channel side by side, never the same comparator on
* both, so each channel's held sample sits at a threshold of its own while the other is
* searched. Comparators 15 and 1 share taps t1 and t15, so in the first phase each takes the
* other's kickback, as in a flash. Six steps over +-51.2 mV give 1.6 mV. A decision still open
* at the read counts as low, which is within the resolution of the step that made it; more than
* two such reads in a search, or a trip at the edge of the range, fails the run.
let ideal = vector(6)
let ideal[0] = 7*lsb
let ideal[1] = -7*lsb
let ideal[2] = 0
let ideal[3] = 7*lsb
let ideal[4] = -7*lsb
let ideal[5] = 0
let lo = ideal - 0.0512
let hi = ideal + 0.0512
let undecided = vector(6)*0
foreach phase 1 2 3
  if $phase = 1
    set ja = 0
    set jb = 4
    set ka = 15
    set kb = 1
  end
  if $phase = 2
    set ja = 1
    set jb = 5
    set ka = 1
    set kb = 8
  end
  if $phase = 3
    set ja = 2
    set jb = 3
    set ka = 8
    set kb = 15
  end

* The held inputs move to the new phase at the last read, as in every step, and the
* selections change once the fire pulse is low, so a newly selected line never fires a
* fragment of a cycle. The new pair then fires once unread: the first firing after a long
* idle trips apart from the firings that follow it (Comparator, Open items).
  let mida = (lo[$ja] + hi[$ja])/2
  let midb = (lo[$jb] + hi[$jb])/2
  alter vhp dc = vcm + mida/2
  alter vhn dc = vcm - mida/2
  alter vhbp dc = vcm + midb/2
  alter vhbn dc = vcm - midb/2
  if cycle > 0
    let tswitch = 2.5e-9 + (cycle - 1)*period
    delete all
    stop when time > $&tswitch
    resume
  end
  if $phase = 1
    alter vsela15 dc = 1
    alter vselb1 dc = 1
  end
  if $phase = 2
    alter vsela15 dc = 0
    alter vselb1 dc = 0
    alter vsela1 dc = 1
    alter vselb8 dc = 1
  end
  if $phase = 3
    alter vsela1 dc = 0
    alter vselb8 dc = 0
    alter vsela8 dc = 1
    alter vselb15 dc = 1
  end
  let tread = 2.15e-9 + cycle*period
  delete all
  stop when time > $&tread
  resume
  let cycle = cycle + 1
  repeat 6
    let mida = (lo[$ja] + hi[$ja])/2
    let midb = (lo[$jb] + hi[$jb])/2
    alter vhp dc = vcm + mida/2
    alter vhn dc = vcm - mida/2
    alter vhbp dc = vcm + midb/2
    alter vhbn dc = vcm - midb/2
    let tread = 2.15e-9 + cycle*period
    delete all
    stop when time > $&tread
    resume
    if time[length(time) - 1] < tread
      let good = 0
    end
    let last = length(v(dp15)) - 1
    let upa = v(dp$ka)[last] - v(dn$ka)[last]
    let upb = v(dp$kb)[last] - v(dn$kb)[last]
    if abs(upa) < vhalf
      let undecided[$ja] = undecided[$ja] + 1
    end
    if abs(upb) < vhalf
      let undecided[$jb] = undecided[$jb] + 1
    end
    if upa > 0
      let hi[$ja] = mida
    else
      let lo[$ja] = mida
    end
    if upb > 0
      let hi[$jb] = midb
    else
      let lo[$jb] = midb
    end
    let cycle = cycle + 1
  end
end

let offset = 1000*((lo + hi)/2 - ideal)
if vecmax(undecided) > 2
  let good = 0
end
if vecmax(abs(offset)) > 50
  let good = 0
end
let offset15 = offset[0]
let offset1 = offset[1]
let offset8 = offset[2]
let offsetb15 = offset[3]
let offsetb1 = offset[4]
let offsetb8 = offset[5]
* Threshold errors of the outer comparators whichever their sign, for the common-mode rows
let shift15 = abs(offset15)
let shift1 = abs(offset1)
if good = 1
  echo "offset_mv = $&offset15"
  echo "offset1_mv = $&offset1"
  echo "offset8_mv = $&offset8"
  echo "offsetb_mv = $&offsetb15"
  echo "offsetb1_mv = $&offsetb1"
  echo "offsetb8_mv = $&offsetb8"
  echo "shift15_mv = $&shift15"
  echo "shift1_mv = $&shift1"
else
  echo "offset search failed: offsets $&offset mV; a decision was missing or a trip reached the edge of the range"
end
.endc
.end
