Forswap wake from power-down, DC input at the centre of code 10
.include $ROOT/spice/forswap_adc.spice
.include $ROOT/benches/adc_fixture.spi
.model forswap_ctrl_lib d_cosim simulation="$ROOT/build/ctrl/forswap_ctrl_cosim.so" delay={tlogic}
.options klu
.param tclk=4n ten={3*tclk+tclk/4} tstop={28*tclk}

* INPUT
* +125 mV differential, the centre of code 10
Vinp VINP_S 0 {vcm+0.0625}
Vinn VINN_S 0 {vcm-0.0625}

* PROGRESS
* The control section reads the period, the stop time and the logic threshold
* from these probes.
Vperiod probe_period 0 {tclk}
Vstop probe_stop 0 {tstop}
Vhalf probe_half 0 {vdd/2}
Rperiod probe_period 0 1meg
Rstop probe_stop 0 1meg
Rhalf probe_half 0 1meg

* The run goes a clock period at a time. It ends two periods after the step in
* which the first VALID pulse that lasts an eighth of a period and shows code 9,
* 10 or 11 has ended. Without such a pulse the run goes to tstop, so a slow wake
* still gives its true figure. The post-processor reads each code at the middle
* of its pulse between interpolated crossings. Here the crossings are known
* only to within a time step, so every sample that can bracket that middle must
* show the same code.
.tran 50p {tstop}
.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit once the controller is in it.
* 7, the default of every block bench, halves the run (README, CI time).
set xtrtol=7
set wr_singlescale
set wr_vecnames
stop when time > 1p
run
let period = v(probe_period)[0]
let total = floor(v(probe_stop)[0]/period + 0.5)
let half = v(probe_half)[0]
let finish = total
let cycle = 1
let scan = 0
let inside = 0
let first = 0
let found = 0
while cycle < finish
  let next = cycle*period
  delete all
  stop when time > $&next
  resume
  echo "simulated cycle $&cycle of $&total"

  * VALID pulses ended in this step
  let above = v(valid) gt half
  let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
  let count = length(time)
  while scan < count
    if above[scan]
      if inside eq 0
        let inside = 1
        let first = scan
      end
    else
      if inside
        let inside = 0
        let last = scan - 1
        if found eq 0 and first gt 0 and time[last] - time[first] ge period/8
          * samples around the middle
          let earliest = (time[first - 1] + time[last])/2
          let latest = (time[first] + time[scan])/2
          let lower = first - 1
          while time[lower + 1] le earliest
            let lower = lower + 1
          end
          let upper = scan
          while time[upper - 1] gt latest
            let upper = upper - 1
          end
          let shown = code[lower]
          let steady = 1
          let index = lower + 1
          while index le upper
            if code[index] ne shown
              let steady = 0
            end
            let index = index + 1
          end

          if steady and shown ge 9 and shown le 11
            let found = 1
            let finish = cycle + 3
            if finish gt total
              let finish = total
            end
            let rise = time[first]
            echo "code $&shown shown from $&rise s, two more cycles"
          end
        end
      end
    end
    let scan = scan + 1
  end
  let cycle = cycle + 1
end

* last period of a full-length run
if finish eq total
  delete all
  resume
  echo "simulated cycle $&total of $&total"
end
rusage time
wrdata waves.txt v(clk) v(vinp_s) v(vinn_s) v(en) v(valid) v(flash) v(code0) v(code1) v(code2) v(code3) i(vdd) i(vrp)
.endc
.end
