Forswap power-down current, clock running
.include $ROOT/spice/forswap_adc.spice
.include $ROOT/benches/adc_fixture.spi
.model forswap_ctrl_lib d_cosim simulation="$ROOT/build/ctrl/forswap_ctrl_cosim.so" delay={tlogic}
.options klu
.param tclk=4n ten=1

* INPUT
Vinp VINP_S 0 {vcm+0.1}
Vinn VINN_S 0 {vcm-0.1}

* The measurement averages the current over the last 8 of 10 cycles.
.tran 50p {10*tclk}
.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit once the controller is in it.
* 7, the default of every block bench, halves the run (README, CI time).
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata waves.txt i(vdd) i(vrp)
.endc
.end
