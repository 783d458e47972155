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

* FIRING GATES
* An inverter pair stands in for each firing gate: inner stage and output stage as in sg13g2_and2_2.
.subckt firing IN CK VDD VSS
Xp1 mid IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
Xn1 mid IN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xp2 CK mid VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1 as=0.7616p ad=0.4256p ps=5.84u pd=3u
Xn2 CK mid VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u
Cwire CK VSS 8f
.ends firing

* Firing for 2.1 ns leaves the drawn comparator time to decide at the last
* steps of the bisection at ss_cold, and the 0.85 ns after it time to reset.
Vfire fire 0 PULSE(0 1 0.1n 50p 50p 2.1n 3n)
Vsela15 sela15 0 0
Vsela1 sela1 0 0
Vsela8 sela8 0 0
Vselb15 selb15 0 0
Vselb1 selb1 0 0
Vselb8 selb8 0 0
Bfirea15 fa15 0 V = v(fire)*v(sela15)*v(VDD)
Bfirea1 fa1 0 V = v(fire)*v(sela1)*v(VDD)
Bfirea8 fa8 0 V = v(fire)*v(sela8)*v(VDD)
Bfireb15 fb15 0 V = v(fire)*v(selb15)*v(VDD)
Bfireb1 fb1 0 V = v(fire)*v(selb1)*v(VDD)
Bfireb8 fb8 0 V = v(fire)*v(selb8)*v(VDD)
Xfa15 fa15 CKA15 VDD VSS firing
Xfa1 fa1 CKA1 VDD VSS firing
Xfa8 fa8 CKA8 VDD VSS firing
Xfb15 fb15 CKB15 VDD VSS firing
Xfb1 fb1 CKB1 VDD VSS firing
Xfb8 fb8 CKB8 VDD VSS firing

* ARRAY
Xarray CKA1 0 0 0 0 0 0 CKA8 0 0 0 0 0 0 CKA15
+ CKB1 0 0 0 0 0 0 CKB8 0 0 0 0 0 0 CKB15
+ HAP HAN HBP HBN VREFP VREFN EN
+ DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ VDD VSS forswap_array

* OUTPUT LOADS
* Two sg13g2 gate inputs and 10 fF of wire on every decision output.
Cdp1 DP1 0 16f
Cdp8 DP8 0 16f
Cdp15 DP15 0 16f
Cdn1 DN1 0 16f
Cdn8 DN8 0 16f
Cdn15 DN15 0 16f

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
