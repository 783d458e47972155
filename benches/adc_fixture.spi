* Forswap testbench fixture: supplies, references, clock and enable through
* real source resistances, the converter, and its output loads. The deck sets
* tclk, ten and the input sources VINP_S and VINN_S.

* SUPPLY AND REFERENCES
* The ladder current is taken from VREFP, the source behind i_ref.
Vdd VDD 0 {vdd}
Vrp VRP_S 0 {vrefp}
Rrp VRP_S VREFP 25
Vrn VRN_S 0 {vrefn}
Rrn VRN_S VREFN 25

* CLOCK AND ENABLE
Vclk CLK_S 0 PULSE(0 {vdd} {tclk} 50p 50p {tclk/2-50p} {tclk})
Rclk CLK_S CLK 50
Ven EN_S 0 PWL(0 0 {ten} 0 {ten+50p} {vdd})
Ren EN_S EN 50

* INPUT DRIVER, 50 ohm differential
Rinp VINP_S VINP 25
Rinn VINN_S VINN 25

* CONVERTER
xadc VINP VINN VREFP VREFN CLK EN CODE0 CODE1 CODE2 CODE3 VALID FLASH VDD 0 forswap_adc

* OUTPUT LOADS
Cl0 CODE0 0 10f
Cl1 CODE1 0 10f
Cl2 CODE2 0 10f
Cl3 CODE3 0 10f
Clv VALID 0 10f
Clf FLASH 0 10f
