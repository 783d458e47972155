Forswap slow ramp over full scale plus 1 LSB
.include $ROOT/spice/forswap_adc.spice
.include $ROOT/benches/adc_fixture.spi
.model forswap_ctrl_lib d_cosim simulation="$ROOT/build/ctrl/forswap_ctrl_cosim.so" delay={tlogic}
.options klu
.param tclk=4n ten=1n nsamp=34 vlow=-0.425 vhigh=0.425

* RAMP
* -425 mV to +425 mV differential over nsamp sampling edges, 2 a code. One a
* code, at its centre, reads a narrow code as missing where a slow ramp
* would find it: threshold 3 more than 25 mV low at tt took code 2's centre.
.param tfirst={2*tclk} tlast={tfirst+(nsamp-1)*tclk}
Vinp VINP_S 0 PWL(0 {vcm+vlow/2} {tfirst} {vcm+vlow/2} {tlast} {vcm+vhigh/2})
Vinn VINN_S 0 PWL(0 {vcm-vlow/2} {tfirst} {vcm-vlow/2} {tlast} {vcm-vhigh/2})

* PROGRESS
* The control section reads the period and the stop time from these two
* probes, so the ramp is run a cycle at a time and its log shows how far it got.
Vperiod probe_period 0 {tclk}
Vstop probe_stop 0 {tlast+5*tclk}
Rperiod probe_period 0 1meg
Rstop probe_stop 0 1meg

.tran 50p {tlast+5*tclk}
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
let total = floor(v(probe_stop)[0]/period)
let cycle = 1
while cycle < total
  let next = cycle*period
  delete all
  stop when time > $&next
  resume
  echo "simulated cycle $&cycle of $&total"
  let cycle = cycle + 1
end
delete all
resume
echo "simulated cycle $&total of $&total"
rusage time
wrdata waves.txt v(clk) v(vinp_s) v(vinn_s) v(en) v(valid) v(flash) v(code0) v(code1) v(code2) v(code3) i(vdd) i(vrp)
.endc
.end
