Forswap comparator decision time at 5 mV and 14 mV overdrive, reset time and energy, comparator 15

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
* Channel B holds a full-scale sample of the other sign while channel A is decided.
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

* FIRING GATE
* An inverter pair stands in for the firing gate: inner stage and output stage as in sg13g2_and2_2.
.subckt firing IN CK VDD VSS
Xp1 mid IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
Xn1 mid IN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xp2 CK mid VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1 as=0.7616p ad=0.4256p ps=5.84u pd=3u
Xn2 CK mid VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u
Cwire CK VSS 8f
.ends firing

* The low phase leaves the drawn comparator room to reset: its outputs take
* about 0.7 ns to clear at ss_hot.
Vfire fire 0 PULSE(0 {vdd} 0.1n 50p 50p 1.6n 3n)
Xf15 fire CKA15 VDD VSS firing

* ARRAY
Xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CKA15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ HAP HAN HBP HBN VREFP VREFN EN
+ DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ VDD VSS forswap_array

* OUTPUT LOADS
* Two sg13g2 gate inputs and 10 fF of wire on every decision output.
Cdp15 DP15 0 16f
Cdn15 DN15 0 16f

.control
set num_threads=1
save v(fire) v(CKA15) v(dp15) v(dn15) vdd#branch

stop when time > 0.05n
tran 10p 48n
let vcm = @vhp[dc]
let vdd = @vdd[dc]
let vhalf = vdd/2
let period = 3e-9
let cycle = 2
let good = 1

* TRIP POINT
* The overdrive is taken from the trip point found here, so a systematic offset does not bias it.
let lo = 7*(@vrefp[dc] - @vrefn[dc])/8 - 0.032
let hi = 7*(@vrefp[dc] - @vrefn[dc])/8 + 0.032
repeat 8
  let mid = (lo + hi)/2
  alter vhp dc = vcm + mid/2
  alter vhn dc = vcm - mid/2
  let tread = 1.7e-9 + cycle*period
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
  let cycle = cycle + 1
end
let trip = (lo + hi)/2

* OVERDRIVE CASES
* Decision from the comparator's own fire line at 5 mV, the step from the firing gate's input
* at 14 mV. Reset runs from the fire line falling to the high output falling through VDD/2.
let delay = vector(4)
let reset = vector(4)
let overdrive = vector(4)
let overdrive[0] = 0.005
let overdrive[1] = -0.005
let overdrive[2] = 0.014
let overdrive[3] = -0.014
let case = 0
while case < 4
  let vin = trip + overdrive[case]
  alter vhp dc = vcm + vin/2
  alter vhn dc = vcm - vin/2
  let tstart = cycle*period
  let tread = period + cycle*period
  delete all
  stop when time > $&tread
  resume
  if time[length(time) - 1] < tread
    let good = 0
  end
  let tout = 0
  let tedge = 0
  let tfall = 0
  let tclear = 0
  if overdrive[case] > 0
    meas tran tout when v(dp15)=$&vhalf rise=1 td=$&tstart
    meas tran tclear when v(dp15)=$&vhalf fall=1 td=$&tstart
  else
    meas tran tout when v(dn15)=$&vhalf rise=1 td=$&tstart
    meas tran tclear when v(dn15)=$&vhalf fall=1 td=$&tstart
  end
  if case < 2
    meas tran tedge when v(CKA15)=$&vhalf rise=1 td=$&tstart
  else
    meas tran tedge when v(fire)=$&vhalf rise=1 td=$&tstart
  end
  meas tran tfall when v(CKA15)=$&vhalf fall=1 td=$&tstart
  let delay[case] = 99e-9
  let reset[case] = 99e-9
  if tout > tstart
    if tedge > tstart
      let delay[case] = tout - tedge
    end
  end
  if tclear > tfall
    if tfall > tstart
      let reset[case] = tclear - tfall
    end
  end

* ENERGY
* Supply charge over the whole cycle of the +14 mV firing, reset included.
  if case = 2
    let tfrom = tstart - 0.05e-9
    let tto = tfrom + period
    meas tran qcycle integ vdd#branch from=$&tfrom to=$&tto
    let energy = -1e12*vdd*qcycle
  end
  let case = case + 1
  let cycle = cycle + 1
end

let tdec = 1e9*delay[0]
if delay[1] > delay[0]
  let tdec = 1e9*delay[1]
end
let tstep = 1e9*delay[2]
if delay[3] > delay[2]
  let tstep = 1e9*delay[3]
end
let treset = 0
let case = 0
while case < 4
  if 1e9*reset[case] > treset
    let treset = 1e9*reset[case]
  end
  let case = case + 1
end
* A transient that stopped early leaves nothing to trust.
if good = 0
  let tdec = 99
  let tstep = 99
  let treset = 99
  let energy = 99
end
echo "tdec_ns = $&tdec"
echo "tstep14_ns = $&tstep"
echo "treset_ns = $&treset"
echo "energy_pj = $&energy"
.endc
.end
