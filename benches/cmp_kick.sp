Forswap comparator kickback, threshold 15 in a search and in a flash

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
* Each cycle drives channel A's hold capacitors through 25 ohm for 1.3 ns after the reset, then
* opens the switch 0.2 ns before the firing. Channel B holds a full-scale sample of the other sign.
.model hold sw(vt=0.5 vh=0.1 ron=25 roff=1e12)
Vtrack track 0 PULSE(1 0 1.0n 20p 20p 1.68n 3n)
Vhp hp_src 0 {vcm}
Shp hp_src HAP track 0 hold
* The track-and-hold's own hold capacitors
Xchp HAP VSS cap_cmim w=63e-6 l=63e-6
Vhn hn_src 0 {vcm}
Shn hn_src HAN track 0 hold
Xchn HAN VSS cap_cmim w=63e-6 l=63e-6
Vhbp hbp_src 0 {vcm - 0.2}
Rhbp hbp_src HBP 25
Xchbp HBP VSS cap_cmim w=63e-6 l=63e-6
Vhbn hbn_src 0 {vcm + 0.2}
Rhbn hbn_src HBN 25
Xchbn HBN VSS cap_cmim w=63e-6 l=63e-6

* FIRING GATES
* An inverter pair stands in for each firing gate: inner stage and output stage as in sg13g2_and2_2.
.subckt firing IN CK VDD VSS
Xp1 mid IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
Xn1 mid IN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xp2 CK mid VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1 as=0.7616p ad=0.4256p ps=5.84u pd=3u
Xn2 CK mid VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u
Cwire CK VSS 8f
.ends firing

Vfire fire 0 PULSE(0 1 1.2n 50p 50p 1.35n 3n)
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 0
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0
Bfire1 f1 0 V = v(fire)*v(sel1)*v(VDD)
Bfire2 f2 0 V = v(fire)*v(sel2)*v(VDD)
Bfire3 f3 0 V = v(fire)*v(sel3)*v(VDD)
Bfire4 f4 0 V = v(fire)*v(sel4)*v(VDD)
Bfire5 f5 0 V = v(fire)*v(sel5)*v(VDD)
Bfire6 f6 0 V = v(fire)*v(sel6)*v(VDD)
Bfire7 f7 0 V = v(fire)*v(sel7)*v(VDD)
Bfire8 f8 0 V = v(fire)*v(sel8)*v(VDD)
Bfire9 f9 0 V = v(fire)*v(sel9)*v(VDD)
Bfire10 f10 0 V = v(fire)*v(sel10)*v(VDD)
Bfire11 f11 0 V = v(fire)*v(sel11)*v(VDD)
Bfire12 f12 0 V = v(fire)*v(sel12)*v(VDD)
Bfire13 f13 0 V = v(fire)*v(sel13)*v(VDD)
Bfire14 f14 0 V = v(fire)*v(sel14)*v(VDD)
Bfire15 f15 0 V = v(fire)*v(sel15)*v(VDD)
Xf1 f1 CKA1 VDD VSS firing
Xf2 f2 CKA2 VDD VSS firing
Xf3 f3 CKA3 VDD VSS firing
Xf4 f4 CKA4 VDD VSS firing
Xf5 f5 CKA5 VDD VSS firing
Xf6 f6 CKA6 VDD VSS firing
Xf7 f7 CKA7 VDD VSS firing
Xf8 f8 CKA8 VDD VSS firing
Xf9 f9 CKA9 VDD VSS firing
Xf10 f10 CKA10 VDD VSS firing
Xf11 f11 CKA11 VDD VSS firing
Xf12 f12 CKA12 VDD VSS firing
Xf13 f13 CKA13 VDD VSS firing
Xf14 f14 CKA14 VDD VSS firing
Xf15 f15 CKA15 VDD VSS firing

* ARRAY
Xarray CKA1 CKA2 CKA3 CKA4 CKA5 CKA6 CKA7 CKA8 CKA9 CKA10 CKA11 CKA12 CKA13 CKA14 CKA15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ HAP HAN HBP HBN VREFP VREFN EN
+ DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ VDD VSS forswap_array

* OUTPUT LOADS
* Two sg13g2 gate inputs and 10 fF of wire on every decision output.
Cdp1 DP1 0 16f
Cdp2 DP2 0 16f
Cdp3 DP3 0 16f
Cdp4 DP4 0 16f
Cdp5 DP5 0 16f
Cdp6 DP6 0 16f
Cdp7 DP7 0 16f
Cdp8 DP8 0 16f
Cdp9 DP9 0 16f
Cdp10 DP10 0 16f
Cdp11 DP11 0 16f
Cdp12 DP12 0 16f
Cdp13 DP13 0 16f
Cdp14 DP14 0 16f
Cdp15 DP15 0 16f
Cdn1 DN1 0 16f
Cdn2 DN2 0 16f
Cdn3 DN3 0 16f
Cdn4 DN4 0 16f
Cdn5 DN5 0 16f
Cdn6 DN6 0 16f
Cdn7 DN7 0 16f
Cdn8 DN8 0 16f
Cdn9 DN9 0 16f
Cdn10 DN10 0 16f
Cdn11 DN11 0 16f
Cdn12 DN12 0 16f
Cdn13 DN13 0 16f
Cdn14 DN14 0 16f
Cdn15 DN15 0 16f

.control
set num_threads=1
save v(dp15) v(dn15) v(HAP) v(HAN)

stop when time > 0.05n
tran 50p 66n
let vcm = @vhp[dc]
let lsb = (@vrefp[dc] - @vrefn[dc])/8
let period = 3e-9
let cycle = 0
let good = 1
let trip = vector(2)
let cmstep = 0

* BISECTION
* Mode 0 fires comparator 15 alone, mode 1 fires all fifteen. Each mode starts with one
* unread firing.
foreach mode 0 1
  alter vsel15 dc = 1
  if $mode > 0
    alter vsel1 dc = 1
    alter vsel2 dc = 1
    alter vsel3 dc = 1
    alter vsel4 dc = 1
    alter vsel5 dc = 1
    alter vsel6 dc = 1
    alter vsel7 dc = 1
    alter vsel8 dc = 1
    alter vsel9 dc = 1
    alter vsel10 dc = 1
    alter vsel11 dc = 1
    alter vsel12 dc = 1
    alter vsel13 dc = 1
    alter vsel14 dc = 1
  end
  let lo = 7*lsb - 0.032
  let hi = 7*lsb + 0.032
  let cycle = cycle + 1
  repeat 9
    let mid = (lo + hi)/2
    alter vhp dc = vcm + mid/2
    alter vhn dc = vcm - mid/2
    let tfire = 1.15e-9 + cycle*period
    let tread = 2.5e-9 + cycle*period
    delete all
    stop when time > $&tread
    resume
    if time[length(time) - 1] < tread
      let good = 0
    end
    let last = length(v(dp15)) - 1
    let margin = v(dp15)[last] - v(dn15)[last]
    if margin > 0
      let hi = mid
    else
      let lo = mid
    end
    if $mode > 0
      let hpfire = 10
      let hnfire = 10
      meas tran hpfire find v(HAP) at=$&tfire
      meas tran hnfire find v(HAN) at=$&tfire
      let cmread = v(HAP)[last] + v(HAN)[last]
      let cmchange = abs(cmread - hpfire - hnfire)/2
      if cmchange > cmstep
        let cmstep = cmchange
      end
    end
    let cycle = cycle + 1
  end
  let trip[$mode] = (lo + hi)/2
end

let shift = 1000*(trip[1] - trip[0])
let cmshift = 1000*cmstep
* A transient that stopped early leaves nothing to trust.
if good = 0
  let shift = 999
  let cmshift = 999
end
echo "kick_shift_mv = $&shift"
echo "kick_cm_mv = $&cmshift"
.endc
.end
