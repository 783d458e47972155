Forswap mode sample taken as the array goes idle at the edge, whole converter
.include $ROOT/spice/forswap_adc.spice
.model forswap_ctrl_lib d_cosim simulation="$ROOT/build/ctrl/forswap_ctrl_cosim.so" delay={tlogic}
.options klu
.param tfirst=3 ten={tfirst-2}
.csparam vdd={vdd}
.csparam tfirst={tfirst}

* Each trial is a channel B search from an idle array (conversion 0) and a
* channel A conversion (conversion 1) whose edge follows at a chosen time.
* The control section moves that edge until the array goes idle as the mode
* latch closes, with -325 mV (code 1) on the input throughout, and the code
* of every conversion is read at the outputs. forswap.race reads the waves.

* SUPPLY AND REFERENCES
Vdd VDD 0 {vdd}
Vrp VRP_S 0 {vrefp}
Rrp VRP_S VREFP 25
Vrn VRN_S 0 {vrefn}
Rrn VRN_S VREFN 25

* CLOCK
* The control section places every edge: RISE and FALL hold the times of the
* next rising and falling edges in ns and change only while CLK is low. Each
* edge is a tanh of 44 ps from 10 to 90%, set by time, so its timing does not
* depend on the time step.
.func step(t, at) = 0.5*(1 + tanh((t - at)/0.02))
Vrise RISE 0 1000
Vfall FALL 0 1000
Bclk CLK_S 0 V = {vdd}*(step(time*1e9, v(RISE)) - step(time*1e9, v(FALL)))
Rclk CLK_S CLK 50

* ENABLE, 2 ns before the first edge
Ven EN_S 0 PWL(0 0 {ten*1e-9} 0 {ten*1e-9+50e-12} {vdd})
Ren EN_S EN 50

* INPUT, -325 mV differential, the centre of code 1
Vinp VINP_S 0 {vcm-0.1625}
Vinn VINN_S 0 {vcm+0.1625}
Rinp VINP_S VINP 25
Rinn VINN_S VINN 25

* CONVERTER AND OUTPUT LOADS
xadc VINP VINN VREFP VREFN CLK EN CODE0 CODE1 CODE2 CODE3 VALID FLASH VDD 0 forswap_adc
Cl0 CODE0 0 10f
Cl1 CODE1 0 10f
Cl2 CODE2 0 10f
Cl3 CODE3 0 10f
Clv VALID 0 10f
Clf FLASH 0 10f

.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit once the controller is in it.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(vinp_s) v(vinn_s) v(en) v(valid) v(flash) v(code0) v(code1) v(code2) v(code3)
save v(xadc.ck) v(xadc.xrdy.idle) v(xadc.xrdy.busy) v(xadc.xrdy.modeopen) v(xadc.bfl) v(xadc.xrdy.goa) v(xadc.ma)
save v(xadc.xrdy.search_n) v(xadc.xrdy.flash_n) v(xadc.dp8) v(xadc.dn8)
save v(xadc.cka1) v(xadc.cka2) v(xadc.cka3) v(xadc.cka4) v(xadc.cka5) v(xadc.cka6) v(xadc.cka7) v(xadc.cka8)
save v(xadc.cka9) v(xadc.cka10) v(xadc.cka11) v(xadc.cka12) v(xadc.cka13) v(xadc.cka14) v(xadc.cka15)
let half = vdd/2
let high = 2.5
let rest = 10

* WAKE
* Four edges 10 ns apart: the ladder settles and the fourth edge leaves
* channel B next.
let rise = tfirst
let cycle = 0
alter vrise dc = $&rise
let fall = rise + high
alter vfall dc = $&fall
stop when time > 1p
tran 50p 600n
while cycle < 4
  let until = (rise + high + 0.5)*1e-9
  delete all
  stop when time > $&until
  resume
  let rise = rise + 10
  let fall = rise + high
  alter vrise dc = $&rise
  alter vfall dc = $&fall
  let cycle = cycle + 1
end

* TRIALS
* s is CK of edge 1 less the rise of IDLE after conversion 0. Edge 1 is placed
* from the end of conversion 0 (SEARCH_N falling), because the search's own
* length moves by tens of ps from one trial to the next while the time from
* its end to IDLE does not. Trial 0 places edge 1 well after the idle;
* trials 1 and 2 aim 0.6 ns after and 0.2 ns before it. Trials 3 to 11
* bisect on the s measured, between the flash side (lo) and the search side
* (hi), reading the mode from BFL while GOA is high. Trials 12 to 16 aim 8
* and 4 ps to either side of the bisection's last midpoint and at it, where
* BUSY falls as BFLI closes. The s reached scatters by up to about 10 ps
* about its aim, so these trials land on both sides.
let lo = -1
let hi = 1
let quiet = 1.2
let ck = 0.23
let trial = 0
while trial < 17
  let aim = 2
  if trial = 1
    let aim = 0.6
  end
  if trial = 2
    let aim = -0.2
  end
  if trial > 2
    let aim = (lo + hi)/2
  end
  if trial > 11
    let about = vector(5)
    let about[0] = -0.008
    let about[1] = 0.008
    let about[2] = -0.004
    let about[3] = 0.004
    let about[4] = 0
    let aim = (lo + hi)/2 + about[trial - 12]
  end
  let edge0 = rise
  let until = (edge0 + high + 0.5)*1e-9
  delete all
  stop when time > $&until
  resume
  delete all
  stop when v(xadc.xrdy.search_n) < $&half
  resume
  let from = (edge0 + high)*1e-9
  meas tran tdone when v(xadc.xrdy.search_n)=$&half fall=1 td=$&from
  let rise = tdone*1e9 + quiet + aim - ck
  let fall = rise + high
  alter vrise dc = $&rise
  alter vfall dc = $&fall
  let until = (rise + high + 0.5)*1e-9
  delete all
  stop when time > $&until
  resume

  meas tran tidle when v(xadc.xrdy.idle)=$&half rise=1 td=$&tdone
  let from = (rise - 0.5)*1e-9
  meas tran tck when v(xadc.ck)=$&half rise=1 td=$&from
  let tread = tck + 1e-9
  meas tran bflread find v(xadc.bfl) at=$&tread
  let s = (tck - tidle)*1e9
  let quiet = (tidle - tdone)*1e9
  let ck = tck*1e9 - rise
  if trial > 0
    if trial < 12
      if bflread > half
        let lo = s
      else
        let hi = s
      end
    end
  end
  echo "trial $&trial: s $&s ns, BFL $&bflread V, lo $&lo hi $&hi, done to idle $&quiet ns"

  let rise = rise + rest
  let fall = rise + high
  alter vrise dc = $&rise
  alter vfall dc = $&fall
  let trial = trial + 1
end

* CODES
* Five more edges bring out the last trial's codes, which show four edges
* after their own.
let cycle = 0
while cycle < 5
  let until = (rise + high + 0.5)*1e-9
  delete all
  stop when time > $&until
  resume
  let rise = rise + 5
  let fall = rise + high
  alter vrise dc = $&rise
  alter vfall dc = $&fall
  let cycle = cycle + 1
end
rusage time
wrdata waves.txt v(clk) v(vinp_s) v(vinn_s) v(en) v(valid) v(flash) v(code0) v(code1) v(code2) v(code3) v(xadc.ck) v(xadc.xrdy.idle) v(xadc.xrdy.busy) v(xadc.xrdy.modeopen) v(xadc.bfl) v(xadc.xrdy.goa) v(xadc.ma) v(xadc.xrdy.search_n) v(xadc.xrdy.flash_n) v(xadc.dp8) v(xadc.dn8) v(xadc.cka1) v(xadc.cka2) v(xadc.cka3) v(xadc.cka4) v(xadc.cka5) v(xadc.cka6) v(xadc.cka7) v(xadc.cka8) v(xadc.cka9) v(xadc.cka10) v(xadc.cka11) v(xadc.cka12) v(xadc.cka13) v(xadc.cka14) v(xadc.cka15)
.endc
.end
