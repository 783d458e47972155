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
 CLK ─► clock gate ─► CK ─► forswap_th, forswap_ready, controller; ARM forswap_ready ─► forswap_th     │
 VREFP/VREFN ─► forswap_ladder        CKA1..15, CKB1..15 ◄── forswap_ready ◄────────────────────────────┤
 EN ─► clock gate, ladder switch, ready, banks, controller      │ GA GB CLRA CLRB BFL                   │
                                                                ▼                                       │
                      forswap_bank A, B (P, N, M, RAN) ◄────────────────────────────────────────────────┘
                                    │
                                    ▼
                      forswap_ctrl ─► CODE[3:0] VALID FLASH, and ODD for its own bank selection
```

## Results

Every figure below is from the drawn array's extracted netlist (capacitance
only) with the schematics of the other blocks, with every analog block as
transistors and the controller co-simulated. Rows marked bdf1 are from the
run of `.ci/run` on a clean clone of commit bdf12f6 on this machine, with
the comparator unit sized by position, the ready logic's two-input idle
tree and the 6 pF hold capacitors, and rows marked 3f22 from the same run
on commit 3f22105, whose ready logic holds the mode from a pending start on
an idle array, and rows marked 93d4 from the same run on commit 93d48c4,
whose taps t1 and t15 carry three capacitors each, and rows marked b109
from the same run on commit b109060, with the mode latch closed at the edge
and the comparator latch NMOS at 8u. In that run forswap ended SIGNOFF FAIL,
because adc_race's last trials missed the race and its rows race_code_error
and race_lost_samples gave no value; the trials were placed again after it
(run m34i_race_ss_cold) and that placement has not run in CI. Other rows
name their own run. The offset rows
and the model's searches simulate only the comparator units that fire, cut
out of the extracted array with the ladder and every shared net
(doc/comparator.md, Offset testbench). Every row not met is in
signoff/pending with its cause. The array's own configuration signs off
(SIGNOFF PASS in the same run). doc/loop_timing.md has the conversion
loop's segments. doc/crossed_corners.md has each block's shortest bench at
crossings of process, supply, temperature and passives that the locked
corners leave out, run once outside CI. At ff, 1.08 V and 85 C two outer
thresholds sat 15 and 18 mV from ideal and one offset sigma read 6.56 mV.
Taps t1 and t15 now carry three capacitors each, and eight rows of the
sign-off hold that crossing: two thresholds, and the offset sigma of every
measured comparator over 150 samples.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run | status |
|---|---|---|---|---|---|---|---|
| missing codes on a slow ramp | 0 | 0 | 0 | 0 | 0 | bdf1 | met |
| largest code error on the ramp (LSB) | 1 | 1 | 0 | 1 | 0 | bdf1 | met |
| lost samples on the ramp | 0 | 0 | 0 | 0 | 0 | bdf1 | met |
| bad cycles within 1 mV of the thresholds | 0 | no figure | no figure | no figure | no figure | bdf1 | missed: bad_cycles is withheld while levels are held off their trip |
| largest threshold error of the assembled converter (mV) | 10 | 9.85 | 10.29 | 20.05 | 12.72 | b109 | missed |
| cycles from EN to the first good code | 20 | 8 | 7 | 7 | 7 | bdf1 | met |
| comparator 15 offset sigma, channel A, 30 samples (mV) | 6 | 3.67 | 3.91 | 3.64 | 3.21 | l8_offset | met (4.82 over 150 samples at ff, 1.08 V, 85 C) |
| comparator 1 offset sigma, channel A (mV) | 6 | 3.52 | 4.00 | 4.01 | 3.41 | l8_offset | met (4.91 at ff, 1.08 V, 85 C) |
| comparator 8 offset sigma, channel A (mV) | 6 | 3.46 | 4.29 | 3.12 | 2.98 | l8_offset | met (3.99 at ff, 1.08 V, 85 C) |
| comparator 15 offset sigma, channel B (mV) | 6 | 4.66 | 5.09 | 5.07 | 4.38 | l8_offset | met (5.12 at ff, 1.08 V, 85 C) |
| comparator 1 offset sigma, channel B (mV) | 6 | 4.02 | 4.28 | 4.11 | 3.85 | l8_offset | met (4.76 at ff, 1.08 V, 85 C) |
| comparator 8 offset sigma, channel B (mV) | 6 | 2.99 | 3.68 | 2.85 | 2.81 | l8_offset | met (4.19 at ff, 1.08 V, 85 C) |
| threshold error without mismatch, 1A and 15A (mV) | +-10 | 5.6, -0.8 | 10.4, -7.2 | 10.4, -10.4 | 4.0, 0.8 | l8_offset | missed by one 1.6 mV step of the trip search (15B, 1B, 8A, 8B met; 0.8 and -4.0 for 15A and 1B at ff, 1.08 V, 85 C) |
| decision time at 5 mV, comparator 15, channel A (ns) | 1.2 | | 0.988 | | | l8_tdec | met |
| decision time at 5 mV, slowest comparator and channel, each through its own firing gate (ns) | 1.2 | | 1.1607 (8B) | | | l8_tall_ss_hot | met |
| search step at 14 mV (ns) | 0.45 at tt, 0.7 at ss_hot | 0.741 | 1.156 | | | l8_tdec | missed |
| comparator reset (ns), energy of a firing (pJ) | 0.35 at ss_hot, 0.3 at tt | 0.994 pJ | 0.426 ns | | | l8_tdec | missed |
| flash against search threshold, comparator 15 (mV) | 5 | +34.9 | +40.3 | | | l8_kick | missed |
| forswap_ready alone, failed checks | 0 | 0 | 0 | 0 | 0 | m34h_ready_* | met |
| forswap_ready alone, the array going idle as the mode is sampled, failed cases of 23 | 0 | | | 0 | | m34h_mode_ss_cold | met |
| whole converter, the array going idle as the mode is sampled, failed trials of 17 | 0 | | | 2 | | m34i_race_ss_cold | missed: GO can pulse before the mode has settled; codes within 1 LSB |
| supply power at 250 MS/s (mW) | 2.2 | 4.117 | | | | b109 | missed |
| largest code error, 250 MS/s sine (LSB) | 1 | 4 | | | | b109 | missed (1 with the previous unit) |
| largest code error, full-scale 250 MS/s sine from the 20th cycle after EN (LSB) | 1 | 1 | 1 | 1 | 1 | b109 | met |
| lost samples on the same sine | 0 | 0 | 0 | 0 | 0 | same runs | met |
| power-down current (uA) | 2 | 0.221 | | | | bdf1 | met |
| ENOB, model, 10 samples (bit) | 3.6 | | 3.694 to 3.817 | | | b109 | met |
| model against transistors, mean search (%) | 15 | 4.33 | no figure | no figure | 5.54 | bdf1 | missed at the slow corners: no search paired |
| controller bench failures, outputs unknown after reset | 0 | 0, 0 | | | | bdf1 | met |
| controller route violations | 0 | 0 | | | | bdf1 | met |
| controller setup slack, slow and fast (ns) | 0 | 0.0076 and 0.0702 | | | | bdf1 | met |
| controller hold slack, slow and fast (ns) | 0 | 0.2528 and 0.1033 | | | | bdf1 | met |

The comparator rows are from the unit with its latch NMOS at 8u/0.2u in two
fingers (runs l8_offset, l8_tdec, l8_tall_ss_hot, l8_kick and l8_model,
extracted array). The offset rows come from cmp_offset with each fire line
driven as forswap_ready drives it, through an inv_8, the line's own firing
gate and a buf_16, and with the product's gates on every decision output.
Every offset row is met, at the four corners over 30 samples and at ff,
1.08 V and 85 C over 150, where the largest sigma is 5.12 mV (15B). A sigma
over 30 mismatch samples is known to about +-13% (one standard error) and
one over 150 to about +-6%. The redrawn latch row moved two thresholds
without mismatch to +10.4 mV (1A at ss_hot and ss_cold) and -10.4 mV (15A
at ss_cold), one step of the trip search past the project's +-10 mV rows,
because its wiring loads LP slightly more than LN (Comparator failures,
signoff/pending).

At ss_cold a conversion whose array goes idle about 0.2 ns before its edge, as
the mode latch closes, can give GO a pulse of about 0.1 ns before its real
start while the latch settles (adc_race, 2 of 17 trials, signoff/pending).
Those trials read their codes within 1 LSB. The mode latch before this change
let BFL fall after the fire gates had opened, and a slow ramp at ss_cold
then read 15 for code 1 with VALID high. Whether the remaining window can
misread a code was not measured beyond adc_race's trials. The ramp converts
at every corner. At ss_hot and ss_cold the first search
of a run still overruns, the conversions after it run as flashes one cycle
late, and the flash cycle (3.95 ns at ss_hot) is now just short enough for
the loop to catch up instead of being held by the kill (doc/loop_timing.md).
At tt a search is idle 1.25 to 1.35 T after its edge, so one flash follows
each search, which is why the power is 4.1 mW. With the mode latch closed
at the edge the flash fraction in the CI run of b109060 is 0.52, 1.00,
1.00 and 0.00 on adc_sine at tt, ss_hot, ss_cold and ff_cold, 0.514, 0.971,
0.971 and 0.000 on the ramp, and 0.529 on adc_power's sine at tt, where the
power is 4.117 mW (4.065 mW in the CI run of 93d48c4). A full-scale near-Nyquist input reads within 1 LSB at every corner
once the converter has woken (adc_sine, runs sine7_tt, sineb1_ss_hot,
sineb1_ss_cold and sine7_ff_cold, extracted array), with the 6 pF hold
capacitors. With 3 pF it read up to 2 LSB off at ss_cold (run
sine2_ss_cold), because the comparators' kickback moves the held sample
toward mid-scale while those nearest the input still decide. The kick is not
removed, and most peak samples still read 1 LSB toward mid-scale. The near-Nyquist sine of adc_power at tt reads up to 4 LSB off, because with
the new unit on its taps the ladder settles for tens of nanoseconds after
EN and the sine's record starts 3 ns after it (signoff/pending,
power_code_error). The sweep of power
against clock rate (doc/sweep.csv) is still from the schematic array. The
controller's own power is not in the supply power row: from the activity of
a 250 MS/s sine replayed on the routed netlist OpenROAD gives 4.34 mW at its
slow and 6.72 mW at its fast corner (doc/flow.md).

## Blocks

| block | kind | contents |
|---|---|---|
| forswap_th | xschem | ping-pong track-and-hold, bootstrapped CMOS switches onto 6 pF cap_cmim hold capacitors |
| forswap_cmp | xschem | a StrongARM latch a channel behind cross-paired NMOS input pairs sized by the tap's position (the strong pair's current limited to the weak pair's), drain-driven firing-charge dummies, one output stage for both channels and a VALID output, fired by CKA or CKB |
| forswap_ladder | xschem | 16 rppd units, NMOS power-down switch at the VREFN end |
| forswap_array | SPICE, Magic Tcl | fifteen comparators on the ladder taps, drawn between dummy units beside the ladder |
| forswap_ready | SPICE, sg13g2 cells | start from the local clock, armed channel (ARM, also to forswap_th), one GO latch a channel, mode sample, fire lines split by channel, done and idle detection, kill at the falling edge |
| forswap_bank | SPICE, sg13g2 cells | one decision bank a channel: decision high, decision low, mode and RAN flags |
| forswap_adc | SPICE | the whole converter: clock gate, blocks, controller co-simulation and its buffers |
| forswap_ctrl | SystemVerilog | channel parity, bank capture, deadline rule, search and flash encoders |
| forswap_model | SystemVerilog | real-number model of the converter around forswap_ctrl, with its parameters from block benches |

The array is drawn by Magic Tcl scripts (layout/, doc/layout.md): DRC clean,
LVS matched, 52952 um2. Every bench simulates its extracted netlist
(capacitance only), in the converter's configuration and in the array's own
(signoff/forswap_array.toml); cmp_offset and the model's searches and
decision times simulate only the units they fire, cut out of it
(python/forswap/units.py). The other blocks and the top level are not
drawn, so the wires between them carry estimated loads. The controller
goes through the kit's stock OpenROAD flow (flow/, doc/flow.md), and the
model is described in doc/model.md.

## Ports of forswap_adc

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | in | 0.8 Vpp differential at 0.6 V common mode |
| VREFP, VREFN | in | 0.8 V and 0.4 V through the reference's source resistance |
| CLK | in | sample clock, 50% duty cycle |
| EN | in | high to convert, low for power-down. Hold EN low until VDD is within its range, because EN low is the only reset of the controller and the ready logic. |
| CODE[3:0] | out | binary code, 0 for the lowest input, 4 cycles after the sampling edge |
| VALID | out | one half-cycle pulse a code of a conversion that ran |
| FLASH | out | the code came from a flash conversion |

## Use

The machine must have ngspice 45 with XSPICE, d_cosim and vlnggen,
xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog,
Magic, Netgen and KLayout for the layout, the OpenROAD flow scripts under
`$FLOW_HOME` for the controller, and `signoff`, the project's sign-off
command. Only a run of `signoff run` whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list
of open items, signoff/pending. `.ci/run` installs, from Debian, make,
patch, g++, Icarus Verilog, Verilator and pip, and from PyPI numpy and
pytest; it stops with a message when ngspice, xschem, Verilator, Icarus,
Magic, Netgen, KLayout, signoff or the kit is missing. The datasheet
generator and `make sweep`'s plot also need matplotlib.

Build everything from source, draw the array, and convert a ramp at the
typical corner with one sample at the centre of each code and one beyond
each end of full scale, printing the simulation's progress and then each
sample's code. The ramp is converted in four whole-converter runs side by
side (four cores), each of 4 or 5 samples and 10 or 11 cycles, so a part
covers a few codes only and the demo prints no missing-code count. A
three-run version of the same target (12 cycles a run) took 10 min 17 s on a
fresh clone with an empty HOME while the machine's other cores were busy;
the four-run version has not been timed on its own:

    make demo

Run the tests (the measurements' known-answer tests, the controller's
self-checking bench and its reset test). `make test` fails when a test
fails, when the controller's bench counts a failure and when the reset
test finds an unknown output:

    make test

Draw the array (build/layout/forswap_array.gds, a few seconds), run the
controller through the OpenROAD flow (about 5 minutes on one core), and
sweep adc_power's sine from 100 to 320 MS/s at the corners named in
SWEEP_CORNERS (five converter runs a corner, about 15 minutes a corner on
five cores), which writes doc/sweep.csv and doc/sweep.png and fails when a
run misses a row:

    make layout
    make ctrl-flow
    make sweep SWEEP_CORNERS=tt

The whole sign-off run, every configuration at every corner, is
`bash .ci/run`, which also installs what the project uses. On a clean clone
of commit b109060 with an empty HOME on this machine's 8 cores, with one
other ngspice run beside it for its first 7 and its last 20 minutes, it
took 108 minutes: 6036 s for the converter's spec phase and 457 s for its
fault phase. ready_mode runs its 23 cases in one ngspice process, now 17%
longer a case because a start may wait for the mode latch, and in that run
it and adc_race started late and set its end. The run of commit 54859c1
took 69 minutes (3900 s and 284 s, 447 minutes of CPU). The run of commit 93d48c4 took 58 minutes
(3222 s and 271 s, 362 minutes of CPU), and that of commit 3f22105
68.5 minutes. The run of commit bdf12f6 took 53 minutes and the
landing run of commit 9b5bbf4 64 minutes. Earlier runs took 105 minutes (commit c14dccb) and 119 minutes
(commit d415a9a), before every whole-converter deck ran at trtol 7 and the
bank-gate fault reran ready_bench at ss_hot only. The specification aims CI
at 30 minutes, and its time stands on the pending list.

### CI time

Every whole-converter deck sets `xtrtol=7`. With any XSPICE device in the
circuit (here the controller's co-simulation and its bridges) ngspice cuts
the truncation tolerance trtol from 7 to 1 for the whole circuit, so the
converter took more than twice the time points of the same circuit without
the controller. Restoring 7, the value that every block bench runs at,
halved the cost of a converter run. Nine cycles of the near-Nyquist sine on
the extracted array took 426 s of CPU and 2293 time points at trtol 1 and
222 s and 1090 points at 7 at tt (runs x0_tt and x7_tt, commit 599114d),
and 340 s and 169 s at ss_hot (runs x0_ss_hot and x7_ss_hot). The loop's
edges moved by 30 ps on average and 100 ps at most at tt, and by 15 and
60 ps at ss_hot, every one later, so timing read at 7 is pessimistic by that
much. A trtol of 3 took 291 s with edges within 30 ps (run x3_tt). A larger
maximum step in ready_bench (50 ps in place of 20 ps) gave two failures at
ss_hot that the 20 ps step does not give (run rf50_ss_hot), so that bench
keeps its step.
