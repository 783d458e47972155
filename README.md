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
 CLK ─► clock gate ─► CK ─► forswap_th, controller                                                    │
 VREFP/VREFN ─► forswap_ladder           CK1..CK15, SA, SB ◄── forswap_ready ◄───────────────────────┘
 EN ─► clock gate, ladder switch, ready, controller            │ V, GOA, GOB, BF
                                                               ▼
                          forswap_bank A, B (D, R, M) ─► forswap_ctrl ─► CODE[3:0] VALID FLASH
                          START KILL SELA ODD ◄──────────────┘
```

## Results

All figures are from the schematic (nothing is drawn yet), made by the
CI run of `signoff run signoff/forswap.toml` at commit 9da9b93, with every
analog block as transistors and the controller co-simulated. The verdict
of that run is SIGNOFF OPEN. Every row not met is in signoff/pending with
its cause, and the datasheet (doc/datasheet.md) has the figures at every
corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| missing codes on a slow ramp | 0 | 0 | 4 | 3 | 8 | met at tt only |
| largest code error on the ramp (LSB) | 1 | 1 | 8 | 15 | 11 | met at tt only |
| lost samples on the ramp | 0 | 0 | 0 | 0 | 0 | met |
| bad cycles within 1 mV of the thresholds | 0 | 0 | 14 | 15 | 17 | met at tt only |
| cycles from EN to the first good code | 20 | 4 | 4 | 4 | none | missed at ff_cold |
| comparator 15 offset sigma, 30 samples (mV) | 6 | 5.32 | 6.21 | 5.59 | 4.75 | missed at ss_hot |
| decision time at 5 mV (ns) | 1.2 | | 1.18 | | | met |
| supply power at 250 MS/s (mW) | 2.2 | 2.945 | | | | missed |
| power-down current (uA) | 2 | 3.12 | | | | missed |
| ENOB, model | 3.6 | | | | | model not built |
| controller bench failures | 0 | 0 | | | | met |
| controller outputs unknown after reset | 0 | 0 | | | | met |

The flash fraction on the ramp is 0.72 at tt, where most searches overrun
their cycle and the next conversion runs as a flash, so DAFS is at work
even at the typical corner.

The datasheet, with the flash fraction and the power against clock rate,
is doc/datasheet.md. The design review's cases and the runs that cover
them are in doc/design_review.rst, and each design failure met on the way
has a note in doc/failures/.

## Blocks

| block | kind | contents |
|---|---|---|
| forswap_th | xschem | ping-pong track-and-hold, bootstrapped CMOS switches onto 3 pF cap_cmim hold capacitors |
| forswap_cmp | xschem | StrongARM with cross-paired differential-difference inputs, one input set a channel |
| forswap_ladder | xschem | 16 rppd units, NMOS power-down switch at the VREFN end |
| forswap_array | SPICE | fifteen comparators on the ladder taps, the unit to be drawn |
| forswap_ready | xschem, sg13g2 cells | arming, mode decision, GO latch, firing gates, valid and done detection |
| forswap_bank | xschem, sg13g2 cells | one decision bank a channel (decision, resolved flag, mode) |
| forswap_adc | SPICE | the whole converter: clock gate, blocks, controller co-simulation and its buffers |
| forswap_ctrl | SystemVerilog | sequencing, bank capture, deadline rule, search and flash encoders |

## Ports of forswap_adc

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | in | 0.8 Vpp differential at 0.6 V common mode |
| VREFP, VREFN | in | 0.8 V and 0.4 V through the reference's source resistance |
| CLK | in | sample clock, 50% duty cycle |
| EN | in | high to convert, low for power-down |
| CODE[3:0] | out | binary code, 0 for the lowest input, 3 cycles after the sampling edge |
| VALID | out | one half-cycle pulse a code |
| FLASH | out | the code came from a flash conversion |

## Use

The project needs these tools on the machine: ngspice 45 with XSPICE and
d_cosim, xschem, Verilator, Icarus Verilog, GNU make, Python 3 with numpy
and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a run of `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the list of open items, signoff/pending.

Build everything from source and convert a ramp at the typical corner,
printing each sample's code:

    make demo

Run the tests (the measurements' known-answer tests, the controller's
self-checking bench and its reset test):

    make test

The whole sign-off run, every configuration at every corner, is
`bash .ci/run`, which also installs what the project uses.
