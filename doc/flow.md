# Controller flow

forswap_ctrl is routed on ihp-sg13g2 by the kit's stock OpenROAD flow
scripts, so that the controller's slack, power and area come from a real
netlist and not from the co-simulation. In the converter the controller runs
in ngspice through d_cosim with a fixed delay of tlogic after each clock
edge (Forswap architecture, sections forswap_ctrl and Corners). The flow
checks that the routed controller is never slower than that delay, gives
its clock-to-output in the typical Liberty as well, and gives its power from
the activity of a converted sine.

`PYTHONPATH=python python3 -m forswap.flow` runs the whole flow in a fresh
folder (build/flow/run, or a folder inside the run's own folder under
signoff) and prints its figures as `name = value`. It is the command of the
bench ctrl_flow, which has no corners because the flow times the kit's
Liberty itself. Any missing report or unread value stops it with a non-zero
exit and no figure. `--retime` times a routed run again and redoes its
power without routing.

## What runs

- Synthesis by Yosys through read_slang. Yosys's own Verilog reader stops at
  the typedef inside the search function.
- Floorplan at 40% utilisation and placement at density 0.6. The ports get
  no buffers (DONT_BUFFER_PORTS), because each output already drives an
  sg13g2_buf_2 in the macro and an input buffer takes a third of the bank
  bits' bound.
- Clock tree with leaf clusters of 8 and buffers every 100 um, because the
  Liberty's fanout limit of 8 binds the clock buffers too.
- Global and detailed routing on Metal2 to Metal5, with tracks on the cells'
  grid (0.48 um in x, 0.42 um in y) and a layer adjustment of 0.3.
- Fill with sg13g2_fill_1 and sg13g2_fill_2 only.
- One OpenROAD session for both corners (CORNERS = slow fast), each with its
  own Liberty, a hold margin of 50 ps, and one thread.
- After the flow's own final report, the routed database with its extracted
  SPEF is timed again once for each Liberty below, with only that Liberty
  loaded and FORSWAP_CORNER set. The slack figures come from the slow and
  fast reports (7_sta_slow.rpt and 7_sta_fast.rpt), and check_setup must list
  no unconstrained endpoint. Each report also gives the worst clock-to-output
  at the ports (tlogic_slow_ns, tlogic_fast_ns, tlogic_typical_ns), which is
  the held tlogic less the worst output slack and so includes the clock tree
  and the derate. No row reads the typical run.
- ctrl_bench is run again with `+activity=build/ctrl/activity.txt` (make
  ctrl-activity), and writes every evaluation of its 250 MS/s sine segment
  to that table. Icarus replays the table on the routed netlist (6_final.v,
  the kit's cell models with their specify blocks removed), compares the four
  outputs with the RTL's at every line, and dumps a VCD of every net and cell
  pin into the run folder. A single mismatch stops the flow. OpenROAD reads
  the VCD at the slow and at the fast corner (read_vcd, report_power), and
  every pin must be annotated from it.

The flow's `make lvs` fails as installed and is not run. No DRC or LVS of
the controller's GDS was run, and the controller is not yet placed in any
layout of the macro.

| Liberty | supply | temperature | tlogic held | enable lead |
|---|---|---|---|---|
| sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C | 1.35 ns (ss_hot, ss_cold) | 0.58 ns |
| sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | -40 C | 0.60 ns (ff_cold) | 0.24 ns |
| sg13g2_stdcell_typ_1p20V_25C | 1.20 V | 25 C | 0.80 ns (tt) | 0.58 ns, not read |

## Constraints

The SDC is flow/forswap_ctrl.sdc. CK has a period of 4 ns. Registers
capture on both edges, so half-cycle paths exist in both directions (rising
to falling and back), and they are the binding ones. The clock pin may be 5%
off 50% duty, so every crossing between edges loses 0.2 ns of setup as
inter-clock uncertainty. A derate of 5% (0.95 early, 1.05 late) applies at
every corner.

- **Outputs.** The co-simulation changes every output exactly tlogic after
  the edge that launched it, counted from the ck port. Each output has a
  maximum output delay on both edges of 2.0 - 0.2 - tlogic ns, so the
  nearest following edge leaves exactly tlogic for a path from either edge.
  tlogic is the locked co-simulation delay of each corner (the table above),
  and the 5% derate applies to the path held to it. OpenSTA gives one set of
  port delays to every corner of a session, so the flow's own session holds
  the slow value at both corners, and the fast value is judged in the fast
  corner's own timing run.
- **No output hold.** The outputs have no minimum output delay. ODD was the
  only output sampled inside the macro, by the armed-channel flip-flop and
  the channel latch of the earlier forswap_ready, and had a bound of
  -0.1 ns for them. forswap_ready now keeps its own armed channel (ARM), two
  latches that toggle on CK from the same reset as ODD, and forswap_th takes
  its track phases from it, so ODD only selects the controller's own bank
  captures and its output delay bounds no circuit outside the controller.
- **Bank inputs.** P, N, M and RAN of both banks are set whenever a
  comparator decides, so they have no edge relation to CK, and each goes
  through two flip-flops. They have a set_max_delay of 0.5 ns with
  -ignore_clock_latency and no hold check. A parent decides at least one
  search step (0.5 ns at tt) before its child, so a bound under that keeps a
  sample from showing a child resolved while its parent is still open. The
  bound includes the flip-flop's setup (0.21 to 0.23 ns at the slow corner),
  so each bank line drives one AND-OR-invert gate and the flip-flops behind
  it hold the bit inverted.
- **EN.** EN low stops CK at the clock gate and resets every register. When
  EN rises, the gate passes no edge until its enable has come through a
  dlygate4sd1 and met the gate's setup, so the release leads the first
  rising edge at the ck port by the sum of that delay, the gate's setup, its
  clock to GCLK and the buf_8. That sum is 0.61 ns in the slow Liberty and
  0.25 ns in the fast, and the table above takes 5% off. The falling-edge
  registers get one more half period (a multicycle of 2 on the falling
  edge). EN has no hold check and no path to the outputs.
- **Drivers and loads.** CK is driven by sg13g2_buf_8, EN by sg13g2_buf_2 and
  the bank inputs by sg13g2_nor2_1, as in forswap_adc. Every output carries
  5 fF, the input of the sg13g2_buf_2 it drives plus some wire.

## Results

Bench ctrl_flow of the sign-off configuration, run with `signoff sim
signoff/forswap.toml ctrl_flow --corner tt --out build/signoff/ctrl_flow`
on commit 5cde6f9. Every figure is from the routed netlist of that run, and
the controller's layout is the flow's own. The run took 276 s of wall time
and 276 s of CPU on one thread.

| figure | value | row | limit |
|---|---|---|---|
| route_violations | 0 | flow_violations | at most 0 |
| setup_slack_slow_ns | 0.008 ns | flow_setup_slow | 0 or more |
| hold_slack_slow_ns | 0.253 ns | flow_hold_slow | 0 or more |
| setup_slack_fast_ns | 0.070 ns | flow_setup_fast | 0 or more |
| hold_slack_fast_ns | 0.103 ns | flow_hold_fast | 0 or more |
| tlogic_slow_ns | 1.210 ns against 1.35 ns | none | |
| tlogic_fast_ns | 0.528 ns against 0.60 ns | none | |
| tlogic_typical_ns | 0.782 ns against 0.80 ns | none | |
| power_activity_slow_mw | 4.34 mW | none | |
| power_activity_fast_mw | 6.72 mW | none | |
| power_slow_mw, power_fast_mw | 3.71 mW and 5.69 mW with default activity | none | |
| area_um2 | 15243 um2 of cells, 50% of the core | none | |

The slow setup slack is set by the bank inputs (pb[13] through its
AND-OR-invert gate to s1_pos_n[13] and s2_pos_n[13]), so it has little room.
The fast setup slack is set by the release of EN at the rising-edge
flip-flops (recovery, 0.070 ns), with VALID at its port next (0.072 ns).

### Clock to output

Every output is launched on the rising edge and reaches its port through
the clock tree (0.64 ns of it at the slow corner), the flip-flop and, for
VALID, the XOR of valid_rise and valid_fall. Figures include the 5% derate.

| output | slow | fast | typical |
|---|---|---|---|
| VALID | 1.210 ns | 0.528 ns | 0.782 ns |
| CODE, FLASH | 0.952 to 0.960 ns | 0.428 to 0.431 ns | 0.621 to 0.625 ns |
| ODD | 0.960 ns | 0.413 ns | 0.617 ns |

The typical figure fits the lock's 0.8 ns at tt with 18 ps to spare, and
VALID sets it. The margin follows the placement of valid_rise and its XOR.
An earlier state of this change, with port buffers and multiplexers on the
bank lines, gave 0.822 ns (build/flow/run1, routed netlist).

### Power

Both power figures are the routed controller alone and are not part of
the macro's power. With OpenROAD's default activity the flow's own report
gives 3.71 mW at the slow corner and 5.69 mW at the fast one. Before the
decode register and the third sample flip-flops it gave 3.24 mW and 5.0 mW
(build/signoff/flow_ctrl_flow_tt, commit c341081), with 135 flip-flops
against 174 now. The activity of the bench's sine gives 4.34 mW
and 6.72 mW, more than the default, because every bank bit is cleared at
each arming and set at each decision, and near Nyquist the code changes at
almost every sample.

The sine is 449 periods in 1024 samples at 250 MS/s (109.6 MHz), 390 mV
peak, converted by the bench's behavioural array with the tt timing, in
which every conversion of the sine ran as a search. A flash sets all
fifteen bits of a bank, so a converter with many flashes draws more. The
replay is zero-delay, so glitches are not counted. At both corners the clock tree
and the flip-flops' internal power are about 90% of the total, and 2610
pins were annotated with none left over.
