# Ready logic and decision banks

## Ready logic dead in the assembled converter

The first whole-converter run gave code 8 on every sample. Every net inside
forswap_ready sat near 0 V, although the same schematic had worked alone.

**Cause.** ngspice (45) leaves the nets of a subcircuit unconnected when the
subcircuit has more than 100 ports and any `.param` is defined. The
sign-off header always defines the corner's parameters, and forswap_ready
with both decision banks had 117 ports. A test subcircuit holding one
buffer showed the same: 100 ports worked, 101 did not, and 117 worked again
with the `.param` lines removed.

**Fix.** The two decision banks became a cell of their own, forswap_bank
(66 ports), and forswap_ready now has 74. Every subcircuit of the project
stays at or below 100 ports.

## Search tree reset as a ripple

After a search or a flash the next GO came up to 2.9 ns after GO fell, so a
flash after an overrun started late in its cycle (whole-converter run at tt,
schematic, cycles 3 to 5 of a ramp).

**Cause.** Each child's fire line was the OR of the flash term and its
parent's decision. A child therefore stayed fired until its parent had reset,
and the tree reset one level at a time, each level a comparator reset and a
gate.

**Fix.** Every fire line is `a21o(GO, parent decision, GO and BF)`, so all
fifteen fall one gate after GO and the array resets at once.

## GO slow to rise and the array slow to read as idle

GO took about 0.4 ns to rise, and the array read as idle about 0.9 ns after
the last comparator output fell (same run).

**Cause.** One `nor2_1` of the GO latch drove about twenty gate inputs, and
idle detection ran through a four-level OR tree.

**Fix.** The latch drives a `buf_8` that distributes GO, and idle is four
NOR4 gates into one AND4, followed by a 0.12 ns delay cell for the
comparators' reset. The START delay cell was removed: the arming path (a
flip-flop, the XOR, the AND and the GO latch) already gives BF and SELA
about 0.35 ns to settle.

## Channel A lost at the slow corners

On the ramp at ss_hot and ss_cold every conversion on channel A gave a
wrong code (code 8 at ss_hot, code 0 at ss_cold), while channel B was right
(sign-off run of the first cut, adc_ramp). A node dump of the ss_hot ramp
showed the sequence:

- A search ran from about 1.5 ns after its edge to its deadline, about 6 ns
  later, because each step took about 1.2 ns.
- After GO fell, comparator 8 took 0.5 ns to reset and the array read as
  idle 0.95 ns after that.
- By then the next edge had changed SELA, so the pending channel-A
  conversion latched channel B when GO was set, and bank A was never
  written.
- The select lines SA and SB took about 1 ns to swing, and SB reached only
  0.75 V after 1.2 ns: a `buf_4` and an `inv_4` drive about 0.6 pF of
  select gates. The bank gates GOA and GOB, one `and2_1` and one `nor2_1`
  each driving 31 latch gates, swung as slowly, so a bank could close after
  the comparators had reset.

**Cause.** The comparator's steps and reset and the ready logic's idle path
are about twice their budgets at ss_hot, and the conversion's channel is
taken from SELA when GO is set rather than when its START arrives.

**Fix, not yet made.** Buffer SA, SB, GOA and GOB for their loads, latch
the channel at the arming of each START, and speed up the comparator's
decision and reset. The rows that fail because of it stand in
signoff/pending. ff_cold also misses on the ramp and near the thresholds,
with no flash conversions. That cause has not been traced yet.

**Fixed by the hand-written cut.** The channel is now armed at the clock
edge and held by the run latch, and the bank gates and fire lines are
buffered. In the CI run of commit cd30d9e (schematic) the ramp gave every
code with no lost sample at ss_hot, ss_cold and ff_cold.

## Hand-written cut: start and idle paths over budget

The first hand-written forswap_ready had a GO latch of an a22oi and an
inverter, GO buffered by an inv_2, the bank gate and fire lines behind GO,
and a dlygate4sd1 cell as the reset allowance in the idle path. In
ready_bench at tt (schematic, comparator stand-ins with a 0.1 ns reset) CK
to CKB8 took 0.64 ns, DONE to GO falling 0.20 ns and DONE to IDLE 1.28 ns.

**Cause.** DONE reached GO through a nor3, the a22oi's two series PMOS and
an inverter. The idle tree had four gates and the 0.18 ns delay cell after
the last output fell.

**Fix.** GO is now a nor2 latch cleared by STOP, the nand3 of the
active-low done terms and of the kill, so DONE clears GO through two gates.
The delay cell was removed: the three gates of the idle tree after the last
output falls are the allowance. The fire lines hang on a copy of the bank
gate (GAF, GBF) rather than the gate itself.

## IDLE held low by the channel preload

At ss_hot nearly every conversion after an idle gap ran as a flash
(ready_bench, schematic), and IDLE rose 2.2 ns after DONE.

**Cause.** IDLE included SAME, the check that the run latch has settled.
When a conversion ends near the falling edge, the next channel ripples
through ODDM, NEXT and RUNA (about 1 ns at ss_hot), so SAME was low and the
array read as busy long after its outputs had reset.

**Fix.** IDLE has its own quiet tree without SAME. Only GO's set (READY)
waits for SAME, which matters only when a start is pending.

## Kill pulse barely long enough

A conversion still running at the falling edge lost GO 0.25 ns after the
edge at tt, while KILLP, a dlygate4sd1 pulse, had already ended 0.2 ns
after the edge (ready_bench, schematic, probed at the kill of edge 9).
GO's latch had only just flipped when the pulse ended.

**Cause.** The pulse passes a nor2, an a21oi, STOP's nand3 and GO's nor2
before the latch holds itself clear, and the dlygate4sd1 cell was about
as long as that path.

**Fix.** KILLP is made with a dlygate4sd2 cell. A longer pulse costs
nothing: the kill ends by itself once GO is low and the run latch has
taken the pending channel.

## Mode race not reached with the comparator's real fire-line load

ready_bench loaded each fire line with 33 fF, while the chosen comparator
draws 97 fF at tt from a rising line. With 105 fF a line (97 fF and 8 fF of
wire), ready_bench failed once at ss_hot and once at ss_cold: "both outcomes
of the mode sample not seen with BUSY falling at the edge" (runs
lead_ready_ss_hot and lead_ready_ss_cold, schematic). It passed at tt and
ff_cold. No conversion went wrong; the bench no longer exercised the case.

**Cause.** The sweep places DONE so that BUSY falls on the next rising edge.
With an inv_4 on 105 fF the slowest fire-line edge is 0.29 ns at ss_hot, so
three search steps from comparator 8 to a leaf take about 1.6 ns even with
the stand-in comparators' 0.1 ns decisions. A channel B search then raised
DONE 0.7 ns after its planned time, and BUSY fell 0.4 ns after the edge
instead of on it. The loop is too slow at the slow corners for a search to
end and its array to reset within one cycle, which is also why every
conversion there runs as a flash.

**Status.** The load is now the real one. The sweep, not the loop, turned
out to be what missed the race (next note). An inv_8 on each line gave 0 failures at ss_hot, a 0.22 ns
slowest edge and 28 ps less from CK to the first firing, but 29 ps more from
GO to a fire line, because the o21ai_1 in front of it sees twice the load
(run lead_rdy8_ss_hot, schematic, in a scratch copy of forswap_ready). The
line drivers are to be redone together with the comparator's line load.

## Mode race swept on one side of the latch at the slow corners

With the inv_8 drivers of the note above, ready_bench still failed once at
ss_cold with the same message (run s2_v1_ready_ss_cold, scratch copy of
forswap_ready). Reading BUSY and BF at the four conversions meant for the
race showed that the cause given above was not the whole story. DONE landed
on its planned time, and BUSY fell 0.15 to 0.26 ns before the next rising
edge, inside the window that counts as a race. BF, which the mode latch
passes while CK is low, fell 17 to 114 ps after the edge every time, so each
of the four conversions was sampled idle and none busy.

**Cause.** The sweep moved BF's fall in 40 ps steps from 20 ps to 140 ps
after the edge. The latch closes about 0.1 ns after the edge at tt, so there
the steps fall on both sides of it, but at the slow corners it closes later
and every step fell on the same side.

**Fix.** BF's fall now steps 100 ps at a time, from 20 ps to 320 ps after the
edge. With the first cut's cells the bench gives 0 failures at tt, ss_hot,
ss_cold and ff_cold (runs s2_base_ready_tt, s2_base_ready_ss_hot,
s2_base_ready_ss_cold and s2_base_ready_ff_cold, schematic). The planted
fault ready_gate_unbuffered gives 26 failures at tt and at ss_hot (runs
s2_rgu_ready_tt and s2_rgu_ready_ss_hot), so the row can catch it again.
The inv_8 drivers were not kept (Conversion loop timing, Cell sizes tried in
the ready logic).

## Rebuilt GO latches too weak for their fan-out

The first version of the logic rebuilt to level budgets drove each bank
gate's buf_16 and an inv_8 for the fifteen firing gates straight from its
GO latch, a nand2_2. At ss_hot the latch outputs GOA and GOB had 0.22 to
0.24 ns edges, the firing-gate line 0.18 ns, and GO to the last fire line
took 0.56 ns (run r2_ready_ss_hot, schematic, 0 failed checks).

**Cause.** A nand2_2 is the strongest two-input cell in the library. With
its two series 1.44 um NMOS it drives about 20 um of gate at a fan-out of
five, and every stage behind it inherits the slow edge.

**Fix.** Each latch now drives two inv_4, one for the firing gates and one
for an inv_16 that drives the bank gate. The bank gates and fire lines then
have 0.10 ns edges at ss_hot, but the latch and the firing-gate lines still
have 0.19 to 0.21 ns and 0.13 to 0.17 ns (run r5_ready_ss_hot). A faster GO
needs a stronger latch than a nand2_2 or one more driver level, which the
level budgets do not leave room for.

## ready_bench windows too short for the rebuilt logic

The first runs of the rebuilt logic failed 26 times at ss_hot with "a fire
line does not fall" (run r1_ready_ss_hot) and then with "GOA does not rise
with GO" (run r3_ready_ss_hot), while the waveforms showed every conversion
correct.

**Cause.** The fire lines now fall four stages after the GO latch, up to
0.55 ns at ss_hot, and the bench looked for them 0.4 ns after GO. GO, the
OR of both bank gates, follows the latch by three stages, and the bench
looked for the latch 0.3 ns before it.

**Fix.** Both windows are 0.8 ns. The checks themselves are unchanged.

## Rebuilt loop one cycle behind at ss_hot

In the CI run of commit fb5772e the ramp at ss_hot read codes 13 to 15 for
every input from -373 mV up (28 samples lost, 11 codes missing), and at
ss_cold it read codes 4 to 8 LSB too high. Before the rebuild the same
ramp lost 8 samples at ss_hot. A 5-sample ramp read from internal nodes at
ss_hot (run ramp_dbg_ss_hot, extracted array) shows what happens.

**Cause.** The first search, at -425 mV, is still stepping when its kill
comes at the falling edge of the next cycle. Its reset and the idle tree
take about 1.8 ns after the kill, so the conversion of that next edge, on
the other channel, gets its GO only about 1.0 ns after the edge after it,
runs as a flash, and is killed at that cycle's falling edge about 1.6 ns
later, before the 2.06 ns that a flash needs at ss_hot. Its unresolved
comparators are taken as high, and the conversion after it meets the same
timing. In a sine run whose first search ended just before its kill, each
conversion instead started 0.71 ns after its own edge and ended in time
(Conversion loop timing, The DAFS condition on the drawn array), so the
loop has two steady states, and nothing returns it from the late one to
the early one.

**Fix.** The flash cycle was brought under one period at ss_hot, so a
loop that falls behind now catches up instead of being held by the kill:
resolved lines active low, nor2_2 fire gates with an inv_8 on FIREA_N and
FIREB_N, and a two-input idle tree (Conversion loop timing, "Resolved lines
active low, a two-input idle tree and nor2_2 fire gates"). The ramp at
ss_hot then lost no sample, missed no code and erred by 1 LSB on the
extracted array (run ramp_v3_ss_hot), and adc_wake at ss_hot read its
first good code after 6 cycles (run wake_v3_ss_hot). The flash cycle is
still about one period (3.95 ns at ss_hot), so the margin is small, and the
DAFS condition itself is still missed.

## Mode lost when a late flash's GO follows the falling edge

At ss_hot (no mismatch, tlogic 1.35 ns, extracted array, 250 MHz,
near-Nyquist sine of 0.39 V peak) the conversions sampled at cycles 10 and
25 after EN read 15 with VALID and FLASH high, where the ideal codes are 2
and 1. A rerun with the ready logic's nodes saved showed the conversion of
the edge at 56.85 ns:

- The conversion before it was a flash on channel A that ended at 57.63 ns,
  and the array went idle at 58.73 ns, 0.04 ns before CK fell.
- BUSY fell with IDLE and rose again at 58.97 ns, because once CK is low a
  pending start counts as busy (PENDOLD_N).
- BF, transparent while CK was low, passed the 0.24 ns glitch. GB rose at
  59.14 ns and GO at 59.25 ns, but BFLI, open until GO, fell at 59.36 ns and
  BFL at 59.50 ns.
- The flash had already fired. Its fire lines 1 and 15 lost their enables
  and fell at 59.90 ns before those comparators decided, while bank B's
  mode flag had been set to flash between 59.14 and 59.50 ns. The
  controller decoded a flash with twelve unresolved comparators and gave 15.

**Cause.** The mode sampled at the rising edge was held only until the
falling edge. A start whose GO comes after the falling edge, which happens
whenever the loop runs late behind flashes, saw BF open again before its
GO. ready_bench never had a GO after the falling edge.

**Bench.** ready_bench now ends with a chain of late flashes (conversions
26 to 30 at 50% duty) whose arrays go idle at steps of 60 ps around the
next falling edge, so the flashes of 28 to 31 get their GO after that edge.
It checks that BFL holds from the first enabled firing until the bank gate
closes, that the bank's mode matches the mode the conversion fired with,
and that in a conversion that ends no fire line falls before its
comparator decides. The sweep must place the idle array within 100 ps on
both sides of the falling edge. On the logic before the fix it gave 5
failed checks at ss_hot, all for start 31, whose predecessor went idle
113 ps before the falling edge and whose BFL fell 0.53 ns after its GO (run
late_old_ss_hot, schematic). Starts 28 to 30 (idle 55 ps after, 0 ps and
63 ps before the edge) passed.

**Fix.** BF is now a dlhrq latch opened by a nor2 of CK and PEND, so it
also stays closed from the rising edge until the start of that edge has
its GO. It opens about five levels after GO rises (through LAST, DUE and
PEND), while BFLI closes two levels after it. The same run with the fix
gave 0 failed checks at every corner (runs late_fix_tt, late_fix_ss_hot,
late_fix_ss_cold and late_fix_ff_cold, schematic). The chain's arrays went
idle 0.05 to 0.08 ns after and 0.10 to 0.14 ns before the falling edge at
the four corners. The planted fault ready_gate_unbuffered still applies and
gives 342 failed checks at ss_hot (run late_fault_ss_hot, patched copy).

The loop itself does not move. In 9-cycle runs of the near-Nyquist sine at
ss_hot on the extracted array (runs loop_old_ss_hot and loop_new_ss_hot,
the circuit before and after the fix), the first conversion is a search and
the eight after it are flashes, each getting its GO 1.65 to 2.5 ns after its
own falling edge. Every segment agrees within 0.03 ns:

| segment (ss_hot, ns) | before | after |
|---|---|---|
| CLK pin to the first firing, search | 1.16 | 1.16 |
| search step, fire line 8 to fire line 12 | 1.85 | 1.85 |
| search, DONE to the array idle | 1.20 | 1.21 |
| flash, GO to DONE | 1.47 to 1.91 | 1.48 to 1.91 |
| flash, DONE to the array idle | 1.57 to 1.68 | 1.56 to 1.68 |
| t_BS, CLK pin to idle | 8.06 | 8.06 |
| t_FL, flash GO to the next GO | 3.69 to 4.15 | 3.70 to 4.14 |

No array in these runs went idle within 1 ns of a falling edge, so neither
shows the glitch.

## Mode latch resolved after GO

With the comparator's NAND PMOS widened to 1.5u (a variant that did not
land, Comparator failures) and the 6 pF hold capacitors, adc_sine at
ss_cold read its last conversion as code 7 for -363 mV, where 0 is ideal.
A copy of the deck that saves the ready logic's nodes (run diag5_ss_cold,
extracted array, schematic ready logic) shows the cycle of that sample, in
ns after its CLK edge at the pin:

| event | ns |
|---|---|
| the previous flash's array idle (IDLE rises) | 0.13 |
| local CK rises | 0.22 |
| PENDA rises | 0.46 |
| GOA rises | 0.76 |
| BF falls | 0.86 |
| bank gate GA rises | 0.96 |
| CKA8 fires | 1.17 |
| BFLI falls | 1.20 |
| BFL falls | 1.35 |
| SEARCH_N falls (DONE as a search) | 1.90 |

**Cause.** The array went idle within a tenth of a nanosecond of the rising
edge, so BUSY fell while BF was closing, and BF resolved late, after GOA.
BFLI stays open until GO, the or2 of the two bank gates, three stages after
the GO latch, so it took the late BF and turned the flash into a search
0.6 ns after GO, while the flash's fire lines were rising. The bank's mode
flag and decisions then disagreed. The landed design's sine runs did not
reach this window (runs sineb1_ss_cold, sineb1_ss_hot, sine7_tt,
sine7_ff_cold), but nothing in the design keeps the idle away from the edge.

**Fix.** BFLI now closes on an a21o of IDLE and PEND with GO, which rises
as soon as a start is pending on an idle array, about 0.12 ns before GOA at
ss_cold, and holds until GO has fallen. A BF that decides after the hold
no longer reaches the conversion, and BF has from its own closing to the
hold to decide. The hold is taken from IDLE and PEND rather than from the set
terms SETA_N and SETB_N: a first version on those terms (a nand3 of both
set terms and GO_N) added a load to the nand3_1 of each set and made CK to
GO 50 ps slower at ss_cold in every conversion (ready_bench, run
rdyset_ss_cold against rdy0_ss_cold).

**Bench.** ready_mode puts forswap_ready and both banks with the stand-in
comparators of ready_bench through two conversions. The first, a channel B
search, ends at a time that a bisection moves until the array goes idle just
as BF closes at the next edge, and ten more cases below the bisection's
search side, a factor of sqrt(2) apart from 0.5 to 11 ps, leave BF deciding
from about 0.25 to 1.5 ns after that edge. A case fails if BFL changes after the first
firing that it enabled, if a conversion that ends as a search drives a fire
line other than 8 past 0.2 VDD before comparator 8 decides, if bank A keeps
another mode than the conversion ended in, or if both done lines fall. At
ss_cold (schematic, 23 cases each):

| ready logic | failed cases | BF decisions of the failed cases | run |
|---|---|---|---|
| before, BFLI held by GO (commit 9f39de1 with the bench added) | 7 | 0.32 to 0.63 ns after the edge | rmode1_ss_cold |
| after, BFLI held from a pending start on an idle array | 1 | 0.254 ns after the edge | rmode_ss_cold |

Before the change, a BF that decided 0.50 to 0.63 ns after the edge turned a
fired flash into a search: BFL fell 0.03 to 0.19 ns after the fourteen had
fired and bank A kept the flash's mode. One that decided 0.32 to 0.45 ns
after the edge let the fourteen fire lines of a search rise past 0.2 VDD
before BFL fell. After the change every BF that decides later than 0.26 ns
is shut out and the conversion stays a flash, but one that decides at
0.254 ns still passes BFLI just as it closes, and BFL falls after GO, so the
fourteen lines start to rise in what ends as a search.

**Still open then.** The mode reached the enables through BFLI (0.39 ns from
its gate to its output at ss_cold) and the buf_4 of BFL (0.2 ns), while GO
follows the edge by only about 0.5 ns when the array is idle, and the plan's
wait for a resolved mode (Forswap architecture, Timing) was not built. The
next section ends this.

## Mode latch resolved after GO, in the whole converter

A slow ramp at ss_cold (commit bf1cec4, extracted array, a session's own
deck) read 15 for code 1 with VALID and FLASH high. Channel B's conversion
of one edge started as a flash, because the array went idle 0.1 ns before
the edge and BF decided 0.28 ns after it. BFL fell 0.27 ns after GO, so
fire lines 1 and 15 dropped before their comparators decided and the
conversion ended as a search with twelve comparators unresolved. No bench
of the project placed a conversion in that window.

**Bench.** adc_race runs the whole converter at ss_cold with -325 mV on the
input. Each trial is a channel B search from an idle array and a channel A
conversion whose edge is placed from the end of that search, so that the
array goes idle at a chosen time s before the CK edge. A bisection on the
measured s finds where the mode turns from flash to search, and five trials
aim 2 to 16 ps into the search side, where BF decides late. The trials are
judged as in ready_mode, and every code is read at the outputs. The bench
fails if no trial has BF deciding after its own GO. On commit bf1cec4 (run
race2_ss_cold) trial 16, with the array idle 107 ps before CK, had BF
deciding 0.301 ns after the edge and BFL falling 0.889 ns after it, so a
search drove the fourteen fire lines before comparator 8 decided. That
trial read code 1, and every code of the run was within 1 LSB.

**Attempts.** Each was run at ss_cold on the extracted array.
- A hold of a fired flash: a latch BFH took BFLI while no GO was up, and
  BFL was the or2 of BFLI and BFH. Every fall of BFLI then waited for the
  latch, so BFL fell up to 0.45 ns later than before. 4 of 17 trials failed,
  and two trials read 12 and 14 for code 1 (run race2m_ss_cold). Not landed.
- BFLI, still an sg13g2_dllrq_1, closed by CK: an a21o of IDLE and CK with GO
  in place of IDLE and PEND. With the old sweeps it passed (0 of 17 trials,
  run race3m_ss_cold, and 0 of 23 cases, run m29d_mode_ss_cold), but those
  sweeps probed BF's own closing, where BFLI had already shut, and
  ready_bench lost its coverage of the mode sample. With ready_mode and
  adc_race bisecting on the mode itself, so that BF falls as BFLI closes, it
  failed 8 of 23 cases (run m34b_mode_ss_cold) and 1 of 17 trials (run
  m34c_race_ss_cold): BFLI, undecided, still held BFL high as GO opened the
  fire gates. Not landed.

**Cause.** Whichever latch takes the mode, a sample that changes as it
closes leaves it undecided for a time that grows as the change nears the
closing, and at ss_cold every latch we tried regenerates slowly, because
its devices sit near threshold at the metastable level. In a scratch deck at
ss_cold (BF falling a set time before the hold closes, the latch loaded by
BFL's buf_4 and inv_1) BFL fell this long after the hold closed:

| BF falls before the latch's own boundary by | 10 ps | 1 ps | 0.1 ps |
|---|---|---|---|
| sg13g2_dllrq_1 | 0.61 ns | 1.19 ns | 1.87 ns |
| pair of sg13g2_nand2_2 | 0.46 ns | 0.66 ns | 1.06 ns |

No latch of the library settles in the 0.35 ns from its closing to GO at
every distance from its boundary, so no choice of latch or of closing time
mends the fault.

**Fix.** The start now waits for the mode (the plan's wait for a resolved
mode, taken at GO rather than at the fourteen fire gates):
- BFLI is a pair of nand2_2, set and cleared from BUSY while MODEOPEN is
  high. MODEOPEN, an a21oi of IDLE and CK with GO, falls at the edge on an
  idle array and at GO once a busy array goes idle.
- BUSY is the array busy or a start pending, the nand2 of IDLE and the
  inverted PEND. The pending start of the edge reaches BUSY four levels
  after CK and three after MODEOPEN has fallen. On an array busy at its edge
  the pending start holds BUSY high until GO, so BF, the latch that held the
  edge's sample before, is gone.
- Each side of the pair is read by an inverter of a 1u/0.5u NMOS against a
  0.3u/0.13u PMOS, whose trip point sits 0.12 to 0.17 V below the pair's
  metastable level at every corner (scratch DC runs det_tt to det_ff_hot,
  schematic): 0.456 against
  0.611 V at tt, 0.405 against 0.549 V at ss_hot, 0.422 against 0.544 V at
  ss_cold, 0.501 against 0.674 V at ff_cold and 0.410 against 0.556 V at
  ff, 1.08 V, 85 C. SETTLED, the or2 of the two, is high only once one side
  has fallen clear of the metastable level.
- SETTLED goes into each GO set through an and2 with that channel's kill,
  off the start path, so the set stays a nand3 and a start that meets an
  undecided mode waits. A first version put SETTLED into a nand4 set and
  made CK to GO about 70 ps slower at ss_cold in every conversion (run
  m34f_ready_ss_cold against old_ready_ss_cold).

**Benches.** ready_mode and adc_race now bisect on the mode itself, read
from BFL while GOA is high, and fail unless some search and some flash had
BUSY falling within 10 ps of each other, counted from BFLI closing. ready_mode
runs each case until just before edge 2, because a start can now wait. The
sweep of ready_bench aims BUSY at 180 and 170 ps before and 20 and 150 ps
after the edge, and DONE 40 ps apart from 50 ps before to 110 ps after each
rising and falling edge; the aims before landed on one side of the new
closing at some corners.

**Result** (extracted array for adc_race, schematic ready logic and banks
with stand-in comparators for the others):
- ready_mode, 23 cases at ss_cold: 0 failed, the closest search and flash
  0.58 ps apart (run m34h_mode_ss_cold). Near the boundary GO rises up to
  2.30 ns after the edge, against 0.50 to 0.54 ns for a start away from it.
- ready_bench: 0 failed checks at tt, ss_hot, ss_cold and ff_cold (runs
  m34h_ready_*). Local CK to the first firing is 0.585, 0.911, 0.916 and
  0.401 ns against 0.588, 0.917, 0.917 and 0.403 ns before (runs
  old_ready_* on commit 6766a98).
- adc_race at ss_cold: 1 of 17 trials failed, the closest search and flash
  8.42 ps apart, every code within 1 LSB and none lost (run
  m34h_race_ss_cold). In trial 8 the array went idle 215 ps before CK and
  BUSY fell 242 ps before the pair closed. GOA gave a 107 ps pulse 0.541 ns
  after the edge and rose for good at 1.006 ns, so the start was set and
  withdrawn while the pair settled.
- The CI run of b109060, with the 8u comparator latch, moved the trials'
  timing, and its five last trials, then aimed 2 to 16 ps above the
  bisection's search side, all landed as searches: the closest search and
  flash were 18.6 ps apart, so adc_race stopped as missing the race and
  race_code_error and race_lost_samples gave no value. Those five trials now
  aim 8 and 4 ps to either side of the bisection's last midpoint and at it.
  On b109060 that gave a bracket of 5.24 ps and 2 of 17 failed trials, both
  a GOA pulse of about 0.1 ns, with every code within 1 LSB and none lost
  (run m34i_race_ss_cold). This placement has not run in CI.

**Still open.** SETTLED reads each side of the pair through an inverter
that trips below the metastable level, so a side released short of that
trip reports a settled pair until it has drifted past it. Near the boundary
that drift can end after the start's set has begun, and the set is then
withdrawn. adc_race does not save SETTLED, so this order was inferred from
trial 8 and not read. A detector that starts from "undecided" and rises only
once the element has decided, such as the filtered grants of a
mutual-exclusion element between the idle array and the pending start, is
the next step. race_mode_faults stays in signoff/pending.
