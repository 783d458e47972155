# Forswap

Forswap is a 4-bit, 250 MS/s coarse ADC macro on IHP SG13G2 for the
subranging baseband converter of a WiFi and LTE receiver. It uses dynamic
architecture and frequency scaling (DAFS): each conversion is an
asynchronous binary search over fifteen fixed-threshold comparators that
may run into the next cycle. The conversion after an overrun fires all
fifteen comparators at once as a flash, which takes the excess delay back.
A search still unfinished at a fixed deadline in the second cycle is ended
by the deadline rule, which costs at most 1 LSB.

```
 VINP/VINN ─► forswap_th ─(HAP HAN HBP HBN)─► forswap_array: 15 x forswap_cmp + forswap_ladder ─(DP DN)─┐
 CLK ─► clock gate ─► CK ─► forswap_th, forswap_ready, controller                                       │
 VREFP/VREFN ─► forswap_ladder        CKA1..15, CKB1..15 ◄── forswap_ready ◄────────────────────────────┤
 EN ─► clock gate, ladder switch, ready, banks, controller      │ GA GB CLRA CLRB BFL                   │
                                                                ▼                                       │
                      forswap_bank A, B (P, N, M, RAN) ◄────────────────────────────────────────────────┘
                                    │
                                    ▼
                      forswap_ctrl ─► CODE[3:0] VALID FLASH, and ODD to forswap_th and forswap_ready
```

## Results

Every figure below is from the schematic (nothing but the ladder is drawn),
made by the CI run of `signoff run signoff/forswap.toml` on a clean clone of
commit cd30d9e, with every analog block as transistors and the controller
co-simulated. The verdict of that run is SIGNOFF OPEN: every row not met is
in signoff/pending with its cause. doc/loop_timing.md has the conversion
loop's segments. The datasheet (doc/datasheet.md) is still the one generated
from the first cut's run at commit 9da9b93 and has not been regenerated from
this run yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| missing codes on a slow ramp | 0 | 0 | 0 | 0 | 0 | met |
| largest code error on the ramp (LSB) | 1 | 1 | 1 | 1 | 0 | met |
| lost samples on the ramp | 0 | 0 | 0 | 0 | 0 | met |
| bad cycles within 1 mV of the thresholds | 0 | no figure | no figure | no figure | no figure | missed: adc_meta stops before its level run |
| cycles from EN to the first good code | 20 | 4 | 4 | 5 | 4 | met |
| comparator 15 offset sigma, channel A, 30 samples (mV) | 6 | 7.71 | 9.36 | no figure | 6.46 | missed |
| comparator 1 offset sigma, channel A (mV) | 6 | 8.51 | 10.31 | no figure | 7.41 | missed |
| comparator 8 offset sigma, channel A (mV) | 6 | 5.08 | 6.26 | no figure | 4.37 | missed |
| comparator 15 offset sigma, channel B (mV) | 6 | 6.15 | 8.39 | no figure | 4.79 | missed |
| comparator 1 offset sigma, channel B (mV) | 6 | 7.64 | 9.29 | no figure | 6.51 | missed |
| comparator 8 offset sigma, channel B (mV) | 6 | 5.09 | 6.00 | no figure | 4.24 | missed at ss_cold |
| decision time at 5 mV (ns) | 1.2 | | 0.899 | | | met |
| search step at 14 mV (ns) | 0.5 at tt, 0.75 at ss_hot | 0.663 | 1.046 | | | missed |
| flash against search threshold, comparator 15 (mV) | 5 | -14 | 3.25 | | | missed at tt |
| forswap_ready alone, failed checks | 0 | 0 | 0 | 0 | 0 | met |
| supply power at 250 MS/s (mW) | 2.2 | 3.235 | | | | missed |
| largest code error, 250 MS/s sine (LSB) | 1 | 1 | | | | met |
| power-down current (uA) | 2 | 0.130 | | | | met |
| lost samples at 320 MS/s (stretch) | 0 | | 20 | | | missed, gates nothing |
| ENOB, model | 3.6 | | | | | model not built |
| controller bench failures | 0 | 0 | | | | met |
| controller outputs unknown after reset | 0 | 0 | | | | met |

The flash fraction on the ramp is 0.50 at tt, 0.97 at ss_hot and ss_cold and
0 at ff_cold. At tt a search ends after the next edge is armed, so searches
and flashes alternate; at the slow corners nearly every conversion runs as a
flash and ends before its deadline; at ff_cold every conversion is a search.

## Blocks

| block | kind | contents |
|---|---|---|
| forswap_th | xschem | ping-pong track-and-hold, bootstrapped CMOS switches onto 3 pF cap_cmim hold capacitors |
| forswap_cmp | xschem | dynamic comparator with cross-paired differential-difference inputs and one clocked tail a channel, fired by CKA or CKB |
| forswap_ladder | xschem | 16 rppd units, NMOS power-down switch at the VREFN end |
| forswap_array | SPICE | fifteen comparators on the ladder taps, the unit to be drawn |
| forswap_ready | SPICE, sg13g2 cells | start from the local clock, armed and run channel, mode sample, GO latch, fire lines split by channel, done and idle detection, kill at the falling edge |
| forswap_bank | SPICE, sg13g2 cells | one decision bank a channel: decision high, decision low, mode and RAN flags |
| forswap_adc | SPICE | the whole converter: clock gate, blocks, controller co-simulation and its buffers |
| forswap_ctrl | SystemVerilog | channel parity, bank capture, deadline rule, search and flash encoders |

The ladder is drawn (layout/, doc/layout.md); the comparator unit and the
array are not drawn yet.

## Ports of forswap_adc

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | in | 0.8 Vpp differential at 0.6 V common mode |
| VREFP, VREFN | in | 0.8 V and 0.4 V through the reference's source resistance |
| CLK | in | sample clock, 50% duty cycle |
| EN | in | high to convert, low for power-down |
| CODE[3:0] | out | binary code, 0 for the lowest input, 3 cycles after the sampling edge |
| VALID | out | one half-cycle pulse a code of a conversion that ran |
| FLASH | out | the code came from a flash conversion |

## Use

The machine must have ngspice 45 with XSPICE, d_cosim and vlnggen,
xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog,
Magic and KLayout for the layout, and `signoff`, the project's sign-off
command. Only a run of `signoff run` whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list
of open items, signoff/pending. `.ci/run` installs, from Debian, make,
patch, g++, Icarus Verilog, Verilator and pip, and from PyPI numpy and
pytest; it stops with a message when ngspice, xschem, Verilator, Icarus,
signoff or the kit is missing. The datasheet generator also needs
matplotlib.

Build everything from source and convert a short ramp at the typical
corner, printing the simulation's progress a cycle at a time and then each
sample's code. It runs 24 whole-converter cycles. With a full sign-off run
on the same machine it simulated 11 cycles in about 10 minutes; its time on
an idle machine has not been measured:

    make demo

Run the tests (the measurements' known-answer tests, the controller's
self-checking bench and its reset test). `make test` fails when a test
fails, when the controller's bench counts a failure and when the reset
test finds an unknown output:

    make test

The whole sign-off run, every configuration at every corner, is
`bash .ci/run`, which also installs what the project uses.
