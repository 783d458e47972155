forswap_th held sample against a DC input over full scale, 250 MS/s
.options method=gear reltol=1e-4
.csparam half = {vdd/2}
.csparam supply = {vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_th vdd_th 0 {vdd}
Vdd_ron vdd_ron 0 {vdd}

* CLOCK AND ODD
Vclk clk_source 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
Rclk clk_source clk_in 100
Xclock ck clk_in vdd 0 sg13g2_buf_8
Vreset reset_source 0 PWL(0 0 0.5n 0 0.55n {vdd})
Rreset reset_source reset_b 100
Xdivider q q_n ck q_n reset_b vdd 0 sg13g2_dfrbp_1
Xodd odd q vdd 0 sg13g2_buf_2

* INPUT LEVELS
* Each level lasts five cycles and changes 0.5 ns after a rising edge, while both channels hold.
Vsource_p source_p 0 PWL(0 {vcm-0.20}
+ 21.5n {vcm-0.20} 21.55n {vcm-0.15}
+ 41.5n {vcm-0.15} 41.55n {vcm-0.10}
+ 61.5n {vcm-0.10} 61.55n {vcm-0.05}
+ 81.5n {vcm-0.05} 81.55n {vcm}
+ 101.5n {vcm} 101.55n {vcm+0.05}
+ 121.5n {vcm+0.05} 121.55n {vcm+0.10}
+ 141.5n {vcm+0.10} 141.55n {vcm+0.15}
+ 161.5n {vcm+0.15} 161.55n {vcm+0.20})
Vsource_n source_n 0 PWL(0 {vcm+0.20}
+ 21.5n {vcm+0.20} 21.55n {vcm+0.15}
+ 41.5n {vcm+0.15} 41.55n {vcm+0.10}
+ 61.5n {vcm+0.10} 61.55n {vcm+0.05}
+ 81.5n {vcm+0.05} 81.55n {vcm}
+ 101.5n {vcm} 101.55n {vcm-0.05}
+ 121.5n {vcm-0.05} 121.55n {vcm-0.10}
+ 141.5n {vcm-0.10} 141.55n {vcm-0.15}
+ 161.5n {vcm-0.15} 161.55n {vcm-0.20})
Rin_p source_p vinp 25
Rin_n source_n vinn 25

* DEVICE UNDER TEST
Xth vinp vinn ck odd hap han hbp hbn vdd_th 0 forswap_th

* COMPARATOR GATE LOAD
* About 0.4 pF on each hold node, the signal gates of fifteen comparators.
Xload_ap 0 hap 0 0 sg13_lv_nmos w=26u l=1.3u ng=1 m=1 as=8.84p ad=8.84p ps=52.68u pd=52.68u
Xload_an 0 han 0 0 sg13_lv_nmos w=26u l=1.3u ng=1 m=1 as=8.84p ad=8.84p ps=52.68u pd=52.68u
Xload_bp 0 hbp 0 0 sg13_lv_nmos w=26u l=1.3u ng=1 m=1 as=8.84p ad=8.84p ps=52.68u pd=52.68u
Xload_bn 0 hbn 0 0 sg13_lv_nmos w=26u l=1.3u ng=1 m=1 as=8.84p ad=8.84p ps=52.68u pd=52.68u
* Wiring of the drawn array on each hold node, from its extraction (570 to 626 fF).
Cwire_ap hap 0 600f
Cwire_an han 0 600f
Cwire_bp hbp 0 600f
Cwire_bn hbn 0 600f

* SWITCH RESISTANCE COPY
* A 2 kohm load on each hold node of a second copy draws a DC current through the switch in
* track. The copy droops in hold, so the residue of settling makes ron_ohm read a few percent high.
Rron_p source_p ron_inp 25
Rron_n source_n ron_inn 25
Xron ron_inp ron_inn ck odd ron_ap ron_an ron_bp ron_bn vdd_ron 0 forswap_th
Rload_ap ron_ap 0 2k
Rload_an ron_an 0 2k
Rload_bp ron_bp 0 2k
Rload_bn ron_bn 0 2k

.control
set num_threads=1
save v(ck) v(hap) v(han) v(hbp) v(hbn) v(source_p) v(source_n) v(ron_inp) v(ron_inn) v(ron_ap) v(ron_an) v(ron_bp) v(ron_bn) i(vdd_th)
tran 5p 183n

* SAMPLES
* Levels 0 to 8 hold from edge 5i to 5i+5. Edges 5i+3 and 5i+4 are the second sample of
* each channel on the level. Channel A samples at odd edges, B at even ones.
let failed = 0
let ped_high = -1
let ped_low = 1
let cm_worst = 0
let track_worst = 0
let ron_worst = 0
let level = 0
while level < 9
  let step = 3
  while step < 5
    let edge = 5 * level + step
    let crossing = edge + 1
    let odd_edge = edge - 2 * floor(edge / 2)
    let tedge = -1
    meas tran tedge when v(ck)=$&half rise=$&crossing
    if tedge < 0
      let failed = 1
    else
      let tafter = tedge + 1.5e-9
      let va = -9
      let vb = -9
      let vc = -9
      let vd = -9
      let vs = -9
      let vt = -9
      meas tran va find v(hap) at=$&tedge
      meas tran vb find v(han) at=$&tedge
      meas tran vc find v(hbp) at=$&tedge
      meas tran vd find v(hbn) at=$&tedge
      let before_p = odd_edge * va + (1 - odd_edge) * vc
      let before_n = odd_edge * vb + (1 - odd_edge) * vd
      let va = -9
      let vb = -9
      let vc = -9
      let vd = -9
      meas tran va find v(hap) at=$&tafter
      meas tran vb find v(han) at=$&tafter
      meas tran vc find v(hbp) at=$&tafter
      meas tran vd find v(hbn) at=$&tafter
      meas tran vs find v(source_p) at=$&tafter
      meas tran vt find v(source_n) at=$&tafter
      let after_p = odd_edge * va + (1 - odd_edge) * vc
      let after_n = odd_edge * vb + (1 - odd_edge) * vd
      if (va < -1) | (vb < -1) | (vc < -1) | (vd < -1) | (vs < -1) | (vt < -1)
        let failed = 1
      end
      let error_diff = (after_p - after_n) - (vs - vt)
      let error_cm = abs((after_p + after_n) / 2 - (vs + vt) / 2)
      let error_track = abs((before_p - before_n) - (vs - vt))
      if error_diff > ped_high
        let ped_high = error_diff
      end
      if error_diff < ped_low
        let ped_low = error_diff
      end
      if error_cm > cm_worst
        let cm_worst = error_cm
      end
      if error_track > track_worst
        let track_worst = error_track
      end

      let va = -9
      let vb = -9
      let vc = -9
      let vd = -9
      let vs = -9
      let vt = -9
      meas tran va find v(ron_ap) at=$&tedge
      meas tran vb find v(ron_an) at=$&tedge
      meas tran vc find v(ron_bp) at=$&tedge
      meas tran vd find v(ron_bn) at=$&tedge
      meas tran vs find v(ron_inp) at=$&tedge
      meas tran vt find v(ron_inn) at=$&tedge
      if (va < -1) | (vb < -1) | (vc < -1) | (vd < -1) | (vs < -1) | (vt < -1)
        let failed = 1
      end
      let held_p = odd_edge * va + (1 - odd_edge) * vc
      let held_n = odd_edge * vb + (1 - odd_edge) * vd
      let ron_p = 2000 * (vs - held_p) / held_p
      let ron_n = 2000 * (vt - held_n) / held_n
      if ron_p > ron_worst
        let ron_worst = ron_p
      end
      if ron_n > ron_worst
        let ron_worst = ron_n
      end
    end
    let step = step + 1
  end
  let level = level + 1
end

* POWER
let iavg = 1
meas tran iavg avg i(vdd_th) from=21.5n to=181.5n
let power = -1000 * iavg * $&supply
if iavg > 0
  let failed = 1
end

if failed = 0
  let ped_diff = 1000 * (ped_high - ped_low)
  let ped_cm = 1000 * cm_worst
  let track_err = 1000 * track_worst
  echo "ped_diff_mv = $&ped_diff"
  echo "ped_cm_mv = $&ped_cm"
  echo "track_err_mv = $&track_err"
  echo "ron_ohm = $&ron_worst"
  echo "th_power_mw = $&power"
else
  echo "th_pedestal: a measurement failed, no figures"
end
.endc
.end
