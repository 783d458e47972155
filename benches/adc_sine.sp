Forswap full-scale near-Nyquist sine at 250 MS/s after the wake-up
.include $ROOT/spice/forswap_adc.spice
.include $ROOT/benches/adc_fixture.spi
.model forswap_ctrl_lib d_cosim simulation="$ROOT/build/ctrl/forswap_ctrl_cosim.so" delay={tlogic}
.options klu
.param tclk=4n ten=1n

* SINE
* 15 periods in 32 samples: 117.19 MHz, 0.8 Vpp differential less 0.2 dB.
* Consecutive samples sit near opposite ends of the range, so every
* conversion follows one far from it, and the peaks reach codes 0 and 15.
.param fin={15/(32*tclk)} amp=0.195
Vinp VINP_S 0 SIN({vcm} {amp} {fin} {2*tclk})
Vinn VINN_S 0 SIN({vcm} {-amp} {fin} {2*tclk})

* The record is the 24 samples from the 20th edge after EN, where the wake
* row's bound ends, and the run stops once their codes have shown.
.tran 50p {49*tclk}
.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit once the controller is in it.
* 7, the default of every block bench, halves the run (README, CI time).
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata waves.txt v(clk) v(vinp_s) v(vinn_s) v(en) v(valid) v(flash) v(code0) v(code1) v(code2) v(code3)
.endc
.end
