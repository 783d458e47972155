Forswap wake from power-down, DC input at the centre of code 10
.include $ROOT/spice/forswap_adc.spice
.include $ROOT/benches/adc_fixture.spi
.model forswap_ctrl_lib d_cosim simulation="$ROOT/build/ctrl/forswap_ctrl_cosim.so" delay={tlogic}
.options klu
.param tclk=4n ten={3*tclk+tclk/4}

* INPUT
* +125 mV differential, the centre of code 10
Vinp VINP_S 0 {vcm+0.0625}
Vinn VINN_S 0 {vcm-0.0625}

.tran 50p {28*tclk}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata waves.txt v(clk) v(vinp_s) v(vinn_s) v(en) v(valid) v(flash) v(code0) v(code1) v(code2) v(code3) i(vdd) i(vrp)
.endc
.end
