Forswap near-Nyquist sine at 250 MS/s, power by source
.include $ROOT/spice/forswap_adc.spice
.include $ROOT/benches/adc_fixture.spi
.model forswap_ctrl_lib d_cosim simulation="$ROOT/build/ctrl/forswap_ctrl_cosim.so" delay={tlogic}
.options klu
.param tclk=4n ten=1n

* SINE
* 7 periods in 16 samples: 109.4 MHz, coherent, 0.8 Vpp differential less 0.2 dB
.param fin={7/(16*tclk)} amp=0.195
Vinp VINP_S 0 SIN({vcm} {amp} {fin} {2*tclk})
Vinn VINN_S 0 SIN({vcm} {-amp} {fin} {2*tclk})

.tran 50p {22*tclk}
.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit once the controller is in it.
* 7, the default of every block bench, halves the run (README, CI time).
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata waves.txt v(clk) v(vinp_s) v(vinn_s) v(en) v(valid) v(flash) v(code0) v(code1) v(code2) v(code3) i(vdd) i(vrp)
.endc
.end
