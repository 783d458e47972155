Forswap comparator decision time at 5 mV overdrive, one comparator and channel through its own firing gate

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
* HSP and HSN are the held inputs of the channel that fires, HOP and HON those
* of the idle channel, which holds a full-scale sample of the other sign.
Vsp sp_src 0 {vcm}
Rsp sp_src HSP 25
Csp HSP 0 3p
Vsn sn_src 0 {vcm}
Rsn sn_src HSN 25
Csn HSN 0 3p
Vop op_src 0 {vcm + other/2}
Rop op_src HOP 25
Cop HOP 0 3p
Von on_src 0 {vcm - other/2}
Ron on_src HON 25
Con HON 0 3p

* FIRE LINE
* GO drives the channel's inv_8 onto FIRE_N, which carries fourteen more
* firing gates and its wire. The firing gate and its buf_16 are placed with
* the array, as in forswap_ready.
Vgo go 0 PULSE(0 {vdd} 0.1n 50p 50p 1.6n 3n)
Xfire FIRE_N go VDD VSS sg13g2_inv_8
Cfire FIRE_N VSS 75f
Xdrive CK GATE VDD VSS sg13g2_buf_16
Cwire CK VSS 8f

* OUTPUT LOADS
* Two sg13g2 gate inputs and 10 fF of wire on each decision output.
Cdp DP 0 16f
Cdn DN 0 16f

.control
set num_threads=1
save v(CK) v(DP) v(DN)

stop when time > 0.05n
tran 10p 40n
let vcm = @vsp[dc]
let vdd = @vdd[dc]
let vhalf = vdd/2
let period = 3e-9
let threshold = @vthreshold[dc]
let cycle = 2
let good = 1

* TRIP POINT
let lo = threshold - 0.032
let hi = threshold + 0.032
repeat 8
  let mid = (lo + hi)/2
  alter vsp dc = vcm + mid/2
  alter vsn dc = vcm - mid/2
  let tread = 1.7e-9 + cycle*period
  delete all
  stop when time > $&tread
  resume
  if time[length(time) - 1] < tread
    let good = 0
  end
  let last = length(v(dp)) - 1
  let margin = v(dp)[last] - v(dn)[last]
  if margin > 0
    let hi = mid
  else
    let lo = mid
  end
  let cycle = cycle + 1
end
let trip = (lo + hi)/2

* DECISIONS AT 5 MV
* From the fire line rising through VDD/2 to the output that rises.
let delay = vector(2)
let overdrive = vector(2)
let overdrive[0] = 0.005
let overdrive[1] = -0.005
let case = 0
while case < 2
  let vin = trip + overdrive[case]
  alter vsp dc = vcm + vin/2
  alter vsn dc = vcm - vin/2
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
  if overdrive[case] > 0
    meas tran tout when v(dp)=$&vhalf rise=1 td=$&tstart
  else
    meas tran tout when v(dn)=$&vhalf rise=1 td=$&tstart
  end
  meas tran tedge when v(ck)=$&vhalf rise=1 td=$&tstart
  let delay[case] = 99e-9
  if tout > tstart
    if tedge > tstart
      let delay[case] = tout - tedge
    end
  end
  let case = case + 1
  let cycle = cycle + 1
end

let tpos = 1e9*delay[0]
let tneg = 1e9*delay[1]
let tripmv = 1e3*(trip - threshold)
echo "tdec_pos_ns = $&tpos"
echo "tdec_neg_ns = $&tneg"
echo "trip_mv = $&tripmv"
echo "complete = $&good"
.endc
.end
