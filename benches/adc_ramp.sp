Forswap slow ramp over full scale plus 1 LSB
.include $ROOT/spice/forswap_adc.spice
.include $ROOT/benches/adc_fixture.spi
.model forswap_ctrl_lib d_cosim simulation="$ROOT/build/ctrl/forswap_ctrl_cosim.so" delay={tlogic}
.options klu
.param tclk=4n ten=1n nsamp=34

* RAMP
* -425 mV to +425 mV differential over nsamp sampling edges, 2 a code
.param tfirst={2*tclk} tlast={tfirst+(nsamp-1)*tclk}
Vinp VINP_S 0 PWL(0 {vcm-0.2125} {tfirst} {vcm-0.2125} {tlast} {vcm+0.2125})
Vinn VINN_S 0 PWL(0 {vcm+0.2125} {tfirst} {vcm+0.2125} {tlast} {vcm-0.2125})

.tran 50p {tlast+5*tclk}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata waves.txt v(clk) v(vinp_s) v(vinn_s) v(en) v(valid) v(flash) v(code0) v(code1) v(code2) v(code3) i(vdd) i(vrp)
.endc
.end
