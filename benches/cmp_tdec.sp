Forswap comparator decision time at 5 mV and 14 mV overdrive, comparator 15

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp refp_src 0 {vrefp}
Rrefp refp_src VREFP 25
Vrefn refn_src 0 {vrefn}
Rrefn refn_src VREFN 25
Ven en_src 0 {vdd}
Ren en_src EN 100
Vsa sa_src 0 {vdd}
Rsa sa_src SA 200
Vsb sb_src 0 0
Rsb sb_src SB 200

* HELD INPUT
Vhp hp_src 0 {vcm}
Rhp hp_src HAP 25
Chp HAP 0 3p
Vhn hn_src 0 {vcm}
Rhn hn_src HAN 25
Chn HAN 0 3p
Vhb hb_src 0 {vcm}
Rhbp hb_src HBP 25
Rhbn hb_src HBN 25
Chbp HBP 0 3p
Chbn HBN 0 3p

* FIRING
* Two inverters stand in for the sg13g2_or2_1 that fires each comparator, output stage sized as in that cell.
.subckt firing IN CK VDD VSS
Xp1 mid IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
Xn1 mid IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
Xp2 CK mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
Xn2 CK mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
Cwire CK VSS 10f
.ends firing

Vfire fire 0 PULSE(0 1 0.1n 50p 50p 1.6n 2.5n)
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
Xf1 f1 CK1 VDD VSS firing
Xf2 f2 CK2 VDD VSS firing
Xf3 f3 CK3 VDD VSS firing
Xf4 f4 CK4 VDD VSS firing
Xf5 f5 CK5 VDD VSS firing
Xf6 f6 CK6 VDD VSS firing
Xf7 f7 CK7 VDD VSS firing
Xf8 f8 CK8 VDD VSS firing
Xf9 f9 CK9 VDD VSS firing
Xf10 f10 CK10 VDD VSS firing
Xf11 f11 CK11 VDD VSS firing
Xf12 f12 CK12 VDD VSS firing
Xf13 f13 CK13 VDD VSS firing
Xf14 f14 CK14 VDD VSS firing
Xf15 f15 CK15 VDD VSS firing

* ARRAY
Xarray CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15
+ SA SB HAP HAN HBP HBN VREFP VREFN EN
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
save v(f15) v(CK15) v(dp15) v(dn15)

stop when time > 0.05n
tran 20p 40n
let vcm = @vhp[dc]
let vhalf = @vdd[dc]/2
let period = 2.5e-9
let cycle = 2
let good = 1
alter vsel15 dc = 1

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
let delay = vector(4)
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
  let tread = 1.7e-9 + cycle*period
  delete all
  stop when time > $&tread
  resume
  if time[length(time) - 1] < tread
    let good = 0
  end
  let result = 99e-9
  if case < 2
    if overdrive[case] > 0
      meas tran tout when v(dp15)=vhalf rise=1 td=$&tstart
    else
      meas tran tout when v(dn15)=vhalf rise=1 td=$&tstart
    end
    meas tran tedge when v(CK15)=vhalf rise=1 td=$&tstart
  else
    if overdrive[case] > 0
      meas tran tout when v(dp15)=vhalf rise=1 td=$&tstart
    else
      meas tran tout when v(dn15)=vhalf rise=1 td=$&tstart
    end
    meas tran tedge when v(f15)=vhalf rise=1 td=$&tstart
  end
  if tout > tstart
    if tedge > tstart
      let result = tout - tedge
    end
  end
  let delay[case] = result
  let tout = 0
  let tedge = 0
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
* A transient that stopped early leaves nothing to trust.
if good = 0
  let tdec = 99
  let tstep = 99
end
echo "tdec_ns = $&tdec"
echo "tstep14_ns = $&tstep"
.endc
.end
