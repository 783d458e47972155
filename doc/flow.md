# Controller flow

forswap_ctrl is routed on ihp-sg13g2 by the kit's stock OpenROAD flow
scripts, so that the controller's slack, power and area come from a real
netlist and not from the co-simulation. In the converter the controller runs
in ngspice through d_cosim with a fixed delay of tlogic after each clock
edge (Forswap architecture, sections forswap_ctrl and Corners). The flow
checks that the routed controller is never slower than that delay.

`PYTHONPATH=python python3 -m forswap.flow` runs the whole flow in a fresh
folder (build/flow/run, or a folder inside the run's own folder under
signoff) and prints its figures as `name = value`. It is the command of the
bench ctrl_flow, which has no corners because the flow times the kit's slow
and fast Liberty itself. Any missing report or unread value stops it with a
non-zero exit and no figure.

## What runs

- Synthesis by Yosys through read_slang. Yosys's own Verilog reader stops at
  the typedef inside the search function.
- Floorplan at 40% utilisation and placement at density 0.6.
- Clock tree with leaf clusters of 8 and buffers every 100 um, because the
  Liberty's fanout limit of 8 binds the clock buffers too.
- Global and detailed routing on Metal2 to Metal5, with tracks on the cells'
  grid (0.48 um in x, 0.42 um in y) and a layer adjustment of 0.3.
- Fill with sg13g2_fill_1 and sg13g2_fill_2 only.
- One OpenROAD session for both corners (CORNERS = slow fast), each with its
  own Liberty, a hold margin of 50 ps, and one thread.
- After the flow's own final report, the routed database with its extracted
  SPEF is timed again once for each corner, with only that corner's Liberty
  loaded and FORSWAP_CORNER set. The slack figures come from these reports
  (7_sta_slow.rpt and 7_sta_fast.rpt). check_setup must list no
  unconstrained endpoint.

The flow's `make lvs` fails as installed and is not run. No DRC or LVS of
the controller's GDS was run, and the controller is not yet placed in any
layout of the macro.

| Liberty | supply | temperature | tlogic held | enable lead |
|---|---|---|---|---|
| sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C | 0.45 ns (ss_hot) | 0.58 ns |
| sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | -40 C | 0.20 ns (ff_cold) | 0.24 ns |

## Constraints

The SDC is flow/forswap_ctrl.sdc. CK has a period of 4 ns. Registers
capture on both edges, so half-cycle paths exist in both directions (rising
to falling and back), and they are the binding ones. The clock pin may be 5%
off 50% duty, so every crossing between edges loses 0.2 ns of setup as
inter-clock uncertainty. A derate of 5% (0.95 early, 1.05 late) applies at
both corners.

- **Outputs.** The co-simulation changes every output exactly tlogic after
  the edge that launched it, counted from the ck port. Each output has a
  maximum output delay on both edges of 2.0 - 0.2 - tlogic ns, so the
  nearest following edge leaves exactly tlogic for a path from either edge.
  OpenSTA gives one set of port delays to every corner of a session, so the
  flow's own session holds the slow value at both corners, and the fast
  value is judged in the fast corner's own timing run. Of the two slow
  corners we hold ss_hot's value because it is the tighter one.
- **ODD.** ODD only selects the controller's own bank captures. forswap_th
  and forswap_ready take the channel from forswap_ready's armed-channel
  latches (ARM), which toggle on CK from the same reset as ODD, so ODD's
  output delay bounds no circuit outside the controller.
- **Bank inputs.** P, N, M and RAN of both banks are set whenever a
  comparator decides, so they have no edge relation to CK, and each goes
  through two flip-flops. They have a set_max_delay of 0.5 ns with
  -ignore_clock_latency and no hold check. A parent decides at least one
  search step (0.5 ns at tt) before its child, so a bound under that keeps a
  sample from showing a child resolved while its parent is still open.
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

Bench ctrl_flow, run from a scratch configuration that holds the bench as
it stands in the sign-off configuration, with `signoff sim
build/flow/scratch.toml ctrl_flow --corner tt --out
build/signoff/flow_ctrl_flow_tt` on commit c341081 with this flow added.
The macro is schematic, since nothing of it is drawn yet, and the
controller's layout is the flow's own. One run took 308 s of wall time and
306 s of CPU on one thread.

| figure | value | row | limit |
|---|---|---|---|
| route_violations | 0 | flow_violations | at most 0 |
| setup_slack_slow_ns | -1.620 ns | flow_setup_slow | 0 or more |
| hold_slack_slow_ns | 0.249 ns | flow_hold_slow | 0 or more |
| setup_slack_fast_ns | -0.346 ns | flow_setup_fast | 0 or more |
| hold_slack_fast_ns | 0.097 ns | flow_hold_fast | 0 or more |
| power_mw | 5.00 mW at the fast corner, 3.24 mW at the slow | none | |
| area_um2 | 15179 um2 of cells, 57% of the core | none | |

Power is OpenROAD's report_power at each corner with its default switching
activity, and is reported apart from the macro's. The controller has 135
flip-flops on a 250 MHz clock, and the clock network and the flip-flops'
internal power make up about 90% of it.

## Timing problems found

Both setup rows fail, and each failure is in the RTL or in the delay the
co-simulation assumes, not in the flow.

- **Deadline sample to CODE.** The second flip-flops of the falling-edge
  capture (s2_pos_sync, s2_neg_sync, s2_mode_sync) feed the search and flash
  decode, whose result CODE takes on the next rising edge. That is a
  half-cycle path, 1.8 ns with the duty allowance, and at the slow corner it
  takes 3.1 ns (s2_neg_sync[8] to code[0], about 14 cells). This sets
  setup_slack_slow_ns. A register stage after the decode, within the
  latency of four cycles that CODE is allowed, would give it a whole cycle.
- **Clock to output.** The clock tree adds 0.56 to 0.68 ns at the slow
  corner and about 0.29 ns at the fast one before any flip-flop switches.
  CODE, FLASH and ODD reach their ports 1.03 to 1.06 ns after the edge at
  the slow corner and 0.46 to 0.47 ns at the fast one, and VALID, which is
  an XOR of two flip-flops, 1.25 ns and 0.55 ns. Against tlogic of 0.45 and
  0.20 ns that is short by up to 0.80 and 0.35 ns. The fast figure sets
  setup_slack_fast_ns. At the slow corner a flip-flop's clock to Q and one
  output buffer alone take about 0.42 ns, which leaves no room for a tree.
- The bank inputs miss their 0.5 ns bound by 0.09 ns at the slow corner
  (input buffer, mux and the flip-flop's setup).
