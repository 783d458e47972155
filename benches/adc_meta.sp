Forswap inputs at each threshold and 1 mV either side
.include $ROOT/spice/forswap_adc.spice
.include $ROOT/benches/adc_fixture.spi
.model forswap_ctrl_lib d_cosim simulation="$ROOT/build/ctrl/forswap_ctrl_cosim.so" delay={tlogic}
.options klu
.param tclk=4n ten=1n

* LEVELS
* Thresholds 1 to 15 at -1 and +1 mV. Level j changes 0.3 ns after sampling
* edge j + 1, so it settles for 1.7 ns
* before its channel starts to track.
.include $ROOT/benches/adc_meta_levels.spi

.tran 50p 146n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata waves.txt v(clk) v(vinp_s) v(vinn_s) v(en) v(valid) v(flash) v(code0) v(code1) v(code2) v(code3) i(vdd) i(vrp)
.endc
.end
