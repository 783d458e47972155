# Controller

## No code for an input exactly on threshold 8

In the controller's first bench, an input exactly on threshold 8 gave no
VALID: comparator 8 never resolved, the bank showed nothing resolved, and
the controller treated the sample as lost.

**Cause.** VALID was qualified by "some comparator resolved by the
deadline". The deadline rule already gives a code for that case (code 8),
so the qualification dropped a valid code.

**Fix.** VALID marks every conversion once the pipeline holds one after
EN. The bench now counts a sample as lost only when its conversion never
started (no GO for its START).

## Controller inputs above bit 31 misread in co-simulation

Through d_cosim the controller read code 8 for a bank pattern that should
give 9.

**Cause.** ngspice's Verilator shim for vlnggen sets input bits with a
32-bit shift, so bits 32 to 63 of the 64-bit input vector land on the wrong
bits. vlnggen also names its library after a `.v` source, so with only
SystemVerilog sources it wrote a file called `.so`.

**Fix.** ctrl.mk builds the library against a copy of the shim with a 64-bit
shift, which vlnggen finds first on its search path, and renames the
library. The build fails if the copy still holds the 32-bit shift.

The bank no longer fits one vector, so the wrapper has an 8-bit control
vector and a 64-bit bank vector. Verilator's header lists ports by width, not
in declaration order, and vlnggen follows it, so ctrl.mk stops the build when
the port order it finds differs from the one the d_cosim instance lists. A
short d_cosim deck, not kept in the project, drove fixed bank patterns on
both halves of the 64-bit vector and read fifteen conversions back. All
fifteen matched with the patched shim, and ten came out wrong with the stock
one.

## Unknown values after reset in the reset test

With EN rising at the same instant as a falling clock edge and every input
unknown, an unknown value reached the deadline sample for two cycles.

**Cause.** The release of the asynchronous reset met a clock edge, which
the converter never does because its clock gate holds the clock low while
EN changes.

**Fix.** The reset test holds the clock low for half a period before EN
rises, as the clock gate does. Recovery of EN against both clock edges
belongs to the controller's flow and SDC, which are not built yet.

## Stale codes marked valid, and a lost-sample count that could not fail

In the sign-off run at commit 9da9b93 (schematic), adc_320 at ss_hot printed
0 lost samples beside a largest code error of 11 LSB.

**Cause.** lost_samples counted only missing VALID pulses, and since the fix
for threshold 8 above VALID marked every conversion after the pipeline fill,
so the count could only read 0 whatever the codes were. The second round of
the design review (Q4) also found that a conversion that never got its GO
would return its bank's old contents as a valid code.

**Fix.** Each bank now holds RAN, set when its conversion gets its GO and
cleared at the next arming on its channel. The controller samples RAN at the
deadline through two flip-flops like the rest of the bank, and VALID needs
both the pipeline fill and RAN. The fill term stays so that a bank left with
RAN set from before EN fell gives no code. A lost sample is now a sampling edge with no VALID
code or with a code more than 1 LSB from the ideal code of its sample, and
adc_meta's bad_cycles is that same count. ctrl_bench checks a dropped start
with the bank cleared and with its stale decisions left in place, and RAN
rising 1 ps either side of the deadline sample.

## Cases that left the controller's bench

START, KILL and the channel registers moved into forswap_ready, so the
controller now drives only ODD, CODE, VALID and FLASH and reads the banks as
PX (decision high seen), NX (decision low seen), MX and RANX. These cases of
ctrl_bench went with the logic they tested, which ready_bench covers:

- exactly one GO for each start, and no start armed while an earlier one
  waits, at ff_cold (the random ff_cold run stays, for its codes)
- one START pulse a cycle and SELA following ODD
- the mode sample against the start delayed by tlogic, now taken at the local
  clock edge in forswap_ready (the bench still runs the array going idle 1 ps
  either side of the edge, to check that CODE follows the mode in the bank)
- a bank sampled after D had risen and before RES followed, because P and N
  each carry a decision together with its resolution

## Deadline sample decoded in half a cycle

The first routed run of the controller had a setup slack of -1.62 ns at the
slow corner (ctrl_flow, build/signoff/flow_ctrl_flow_tt on commit c341081,
routed netlist).

**Cause.** The second flip-flops of the deadline sample, on the falling
edge, fed the search and flash decode, and CODE took the result at the next
rising edge. That half-cycle path leaves 1.8 ns with the duty allowance and
took 3.1 ns in the slow Liberty.

**Fix.** The rising-edge sample gets a third flip-flop on the falling edge
(s1_pos_late, s1_neg_late, s1_live_late), so both samples of a conversion
stay still for a whole cycle, and a falling-edge register (decoded_code,
decoded_valid, decoded_flash) takes the decode one cycle after the deadline
sample. CODE, VALID and FLASH follow at the next rising edge, four cycles
after the sampling edge instead of three. ctrl_bench, the real-number model,
the waveform measurements and adc_meta read the new latency, and the
known-answer tests of the bench, the model and the measurements fail with
the old one.

## Bank bits late at their first flip-flops

The bank inputs missed their 0.5 ns bound at the slow corner by 0.09 ns in
the first routed run and by 0.115 ns once the decode register was in
(build/flow/run1, routed netlist).

**Cause.** Each bank line drove two multiplexers, one for the rising-edge
sample and one for the deadline, through an input buffer that the flow puts
on every port. The flip-flop's own setup takes 0.2 ns of the bound at the
slow corner, and the buffer and the multiplexer took 0.33 ns more.

**Fix.** Both samples of a conversion read the same bank, so one gate per
bank bit now serves both, selected by falling-edge copies of ODD. The
selects are one register for each bank and the first flip-flops hold the
bits inverted, so the gate is a single AND-OR-invert, and the flow no
longer buffers the ports (each output already drives an sg13g2_buf_2 in
the macro). A shared multiplexer without the port buffers still missed by
2 ps (build/flow/run3), and an AND-OR followed by an inverter by 42 ps
(build/flow/run5). The AND-OR-invert meets the bound by 8 ps
(build/signoff/ctrl_flow on commit 5cde6f9), all routed netlists.
