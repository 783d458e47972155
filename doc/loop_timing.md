# Conversion loop timing

We read the conversion loop from internal nodes of a short run of the whole
converter: a copy of adc_power's deck (near-Nyquist sine, 250 MS/s) that
saves the clock, GO, DONE, IDLE, the bank gates, the fire lines and the
outputs of comparators 4, 8 and 12, run for 10 cycles at one corner with
`signoff sim` in a scratch configuration. Every figure below is from the
schematic with estimated wire loads. The first cut's figures are those
measured on it at commit 07054bf (12-cycle runs, same kind of deck). The new
figures are from commit cd30d9e, runs loop_tt and loop_ss_hot. A segment is
read at half the supply, cycle by cycle, and the table gives its typical
value over the run.

| segment | budget tt / ss_hot | first cut tt / ss_hot | now tt | now ss_hot |
|---|---|---|---|---|
| CLK pin to the first firing (CKA8 or CKB8), search | 0.7 / 1.1 ns | 1.31 / 2.03 ns | 0.91 ns | 1.42 ns |
| of which CLK pin to the local CK | | | 0.28 ns | 0.44 ns |
| search step, fire line 8 to fire line 12 or 4 | 0.5 / 0.75 ns | 0.85 / 1.30 ns | 0.60 ns | not seen (every conversion a flash) |
| DONE to GO falling | | | 0.17 ns | 0.28 ns |
| GO falling to bank gate closed | | | 0.07 ns | 0.11 ns |
| GO falling to fire lines low | | | 0.13 ns | 0.21 ns |
| DONE to the array idle | 0.8 / 1.2 ns | 1.2 / 1.9 ns | 1.11 ns | 1.80 ns |
| flash, GO to DONE | 0.8 / 1.2 ns | 1.76 ns / not seen | 1.13 ns | 1.84 ns |
| search, CLK pin to DONE | 2.9 / 4.4 ns | about 4.5 / 6 ns | 3.45 ns | not seen |
| flash fraction in the run | | 0.72 / 0.22 | 0.5 | 1.0 |

At tt a search ends about 3.45 ns after the clock pin, and the array reads
idle about 1.1 ns later, after the next edge. The next conversion therefore
runs as a flash, which ends in time for the one after it to run as a search:
searches and flashes alternate. At ss_hot every conversion runs as a flash.
Each flash starts about 3.5 ns after its own edge, once the previous flash
has reset, and ends about 1.3 ns after the next edge, well before its
deadline at the next falling edge, so no conversion is forced.

The loop still misses its budgets at both corners. Most of the excess is in
two places:
- the start, where the local CK takes 0.28 ns (tt) through the enable gate,
  the clock gate and its buffer, and the ready logic 0.63 ns more to the
  first fire line;
- the return to idle, where the comparator's outputs fall about 0.35 ns
  after GO and the idle tree of the ready logic takes a further 0.55 ns
  (tt), about 0.9 ns at ss_hot.

The comparator's own figures (cmp_tdec: decision at 5 mV, the 14 mV step,
reset time and energy) are in the comparator note. The ready logic's
segments with comparator stand-ins are printed by ready_bench at every
corner.

## Ready logic with the comparator's real line load

ready_bench now loads each fire line with 105 fF (the comparator's 97 fF and
8 fF of wire) instead of 33 fF. Its own segments, with stand-in comparators
that decide 0.1 ns after they fire, are below (runs lead_ready_tt,
lead_ready_ss_hot, lead_ready_ss_cold and lead_ready_ff_cold, schematic, no
change to the design). The ck_to_fire figure starts at the local CK, so the
0.28 ns (tt) of the clock gate comes on top of it.

| figure (ns) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| local CK to the first firing | 0.641 | 0.999 | 0.996 | 0.436 |
| GO to a fire line | 0.212 | 0.327 | 0.318 | 0.143 |
| DONE to GO falling | 0.179 | 0.278 | 0.277 | 0.123 |
| DONE to IDLE | 1.061 | 1.595 | 1.618 | 0.761 |
| slowest fan-out edge | 0.189 | 0.287 | 0.265 | 0.127 |
| failed checks | 0 | 1 | 1 | 0 |

The edges miss the plan's 0.1 ns at every corner, and at the slow corners the
bench's sweep no longer reaches the mode race (Ready logic failures, "Mode race
not reached with the comparator's real fire-line load").

## Where a flash cycle goes at ss_hot

At ss_hot nearly every conversion is a flash that starts once the previous
one has reset, so the cycle from one rise of the GO latch (GOQ) to the next
sets whether the flashes keep up with the clock. We read it from internal
nodes of a 10-cycle run of the near-Nyquist sine (run s2_loop_ss_hot,
schematic array with its estimated wire loads, the design of commit
1b79ef6):

| step | ns |
|---|---|
| GOQ rising to the last fire line rising (nand2_2, inv_4, o21ai_1, inv_4) | 0.56 |
| comparator decision, the nearest threshold | 0.6 to 0.95 |
| last output rising to ALL (nor2_1, nor3_1, nand3_1, nor2_1) | 0.59 |
| ALL to GOQ falling (nand2, nand3, nor2_2) | 0.31 |
| GOQ falling to the fire lines falling | 0.44 |
| comparator reset, fire line to outputs low | 0.35 |
| outputs low to READY (nor2_1, nand4_1, nor4_2) | 0.66 |
| READY to GOQ rising (a21oi_1, nor2_2) | 0.37 |
| GOQ to GOQ, median | 3.95 |

About 2.9 ns of the 3.95 ns cycle is the ready logic's twenty gates, and
only the rest is the comparator. The 10 to 90% edges are slow where a small
cell drives a wide fan-out: 0.26 ns on GOQ, 0.27 ns on a fire line and 0.23
ns on READY.

## Cell sizes tried in the ready logic

We tried three resizings of forswap_ready in scratch copies, each read with
ready_bench at ss_hot (its old 40 ps mode sweep; runs s2_v1_ready_ss_hot,
s2_v2_ready_ss_hot and s2_v3_ready_ss_hot) and, for the second, with the
same 10-cycle converter runs (s2_v2_loop_tt and s2_v2_loop_ss_hot, schematic
array, estimated wire loads). The first cut's figures are from the CI run of
commit 1b79ef6 and from runs s2_loop_tt and s2_loop_ss_hot:

| variant | change | ready_bench ss_hot: CK to fire, flash decision to DONE, DONE to IDLE (ns) | converter tt: search, flash (ns) | converter ss_hot: flash, GOQ to GOQ (ns) |
|---|---|---|---|---|
| first cut | | 0.999, 0.701, 1.595 | 3.46, 1.16 | 1.78, 3.95 |
| 1 | inv_8 on each fire line | 0.971, 0.703, 1.639 | | |
| 2 | 1 and nor2_2 resolve gates, nor3_2 in the ALL tree, inv_8 on GAF and GBF, a21oi_2 in the GO latch | 0.963, 0.611, 1.601 | 3.52, 1.13 | 1.74, 3.90 |
| 3 | 2 and the flash folded into the GO latch (a nor3_2 on STOP, FLASH and GOQ_N) | 1.097, 0.609, 1.581 | | |

None of them moves the loop by more than 0.05 ns. Larger drivers load the
o21ai_1 and nor2 stages in front of them, which have no larger version in
the library, and the third variant saves two gates on the clear path but
puts three PMOS in series in the set path, so the first firing comes 0.13
ns later. The first cut's cells were kept. The loop needs fewer stages
rather than larger ones: the resolve and idle trees and the firing gate are
where a faster structure must go (see the pending list).

## The loop on the extracted array

The converter's benches now simulate the drawn array's extracted netlist
(capacitance only). The same 10-cycle runs with the extracted array (runs
s2_ext_loop_tt and s2_ext_loop_ss_hot, against s2_loop_tt and
s2_loop_ss_hot with the schematic array and its estimated wire loads, both
on the design of commit 1b79ef6 with the cmp_tdec and ready_bench changes of
this stop, which touch no circuit) give:

| segment | budget tt / ss_hot | schematic tt / ss_hot | extracted tt / ss_hot |
|---|---|---|---|
| CLK pin to the first firing, search | 0.7 / 1.1 ns | 0.91 / 1.42 ns | 0.94 / 1.47 ns |
| search step, fire line 8 to fire line 4 or 12 | 0.5 / 0.75 ns | 0.61 / 1.00 ns | 0.78 / 1.25 ns |
| DONE to the array idle | 0.8 / 1.2 ns | 1.12 / 1.80 ns | 1.32 / 1.45 to 2.00 ns |
| flash, GO to DONE | 0.8 / 1.2 ns | 1.16 / 1.78 ns | 1.32 / 2.12 ns |
| search, CLK pin to DONE | 2.9 / 4.4 ns | 3.46 / 5.41 ns | 4.24 / 6.79 ns |

The first drawn unit added 15 to 24 fF to each latch and drain node, so the
comparator decides and resets about a third slower, and every segment that
holds a decision grows with it. At tt searches and flashes still alternate.
At ss_hot a search now ends about 6.8 ns after its edge, just before its
deadline. The flash of the next edge then starts about 5 ns after that edge
and is forced at its own deadline, and the two conversions after it never
start, so the run loses two of every four samples. The comparator's drawn
unit and the ready logic's stage count are the two places to win this back
(pending list).

## Ready logic rebuilt to level budgets

forswap_ready now has one GO latch a channel. Each latch is a nand2_2, set
by a nand3 of IDLE, the channel's pending start and the channel's kill, and
held by a nand4 of its own output, the two done lines and the kill. The
latch that holds names the run channel, and the kill reaches only the latch
of the channel that is not armed, so no run-channel latch and no channel
compare sit in the loop. A start still waits for the kill to end, because
the kill is in the set term too.

The armed channel is a pair of latches that toggles on every rising edge of
CK from the reset of EN, as the controller's ODD does, and settles about
0.5 ns after the edge at the slow corners. Its output ARM drives forswap_th's
channel input, which was ODD's, so the controller's outputs (tlogic after the
edge) no longer reach a circuit that acts at the falling edge. ARM is high
while a conversion on channel B is armed: the first conversion after EN runs
on channel B, and the controller's first ODD, low until that edge, selects
bank B for it.

The mode is held by BFLI, a pair of nand2_2 set and cleared from BUSY (the
array busy or a start pending) while MODEOPEN is high. MODEOPEN falls at
the edge on an idle array and at GO once a busy array goes idle, so the
mode is BUSY as it stood as the edge came, and the pending start holds BUSY
high on an array still busy at its edge. A start waits for SETTLED, which
is high once one side of the pair has fallen clear of its metastable level.
The buffered copy BFL enables the fourteen comparators after 8 in a flash
and sets the bank's mode flag.

A search ends on any of the eight leaves and a flash on all fifteen
comparators. The two ends reach the latches as separate active-low lines
(SEARCH_N, FLASH_N), because one DONE node would cost a third level, and
the bench takes DONE as the first of the two. Each comparator's resolved
line is an or2 of DP and DN. It stands in for the comparator's VALID
output, which has the same polarity, and goes when that output arrives.
Every fire line has a buf_16. Each GO latch drives two inv_4: one for the
fifteen firing gates (a nor2_1 of the GO line and the comparator's enable,
an inverter for comparator 8) and one for the inv_16 of its bank gate. The
bank gate therefore closes two stages after the latch and the fire lines
fall four stages after it.

The levels, counted in cells from the first named signal to the second:

| segment | budget | now | cells |
|---|---|---|---|
| GO to a fire line | 2 | 3 | inv_4, nor2_1 (inv_1 for comparator 8), buf_16 |
| VALID lines to DONE, search | 2 | 2 | nor4_1, a21o_1 |
| VALID lines to DONE, flash | 2 | 2 | and4_1 or and3_1, nand4_1 |
| DONE, the kill or EN low to GO falling | 2 | 2 | nand4_1, nand2_2 |
| GO falling to the bank gate closed | 1 | 2 | inv_4, inv_16 |
| bank gate closed to the fire lines falling | 1 | 1 | nor2_1 and buf_16 behind the other inv_4 |
| VALID lines to idle | 2 | 2 | nor4_2, and4_1 |
| idle and a pending start to GO rising | 2 | 2 | nand3_1, nand2_2 |
| resolved line, stand-in for VALID | counted apart | 1 | or2_1 |
| CLK pin to CK | one gate and its driver | 2 | nand2_2, inv_8 |

GO here is the latch output (GOA, GOB), with a fan-out of four. The two
segments over budget are over by the inv_4 that drives each GO line. The
strongest two-input cell in the library is a nand2_2, which cannot drive
fifteen firing gates or an inv_16 in 0.1 ns, and a latch that drove them
directly had 0.22 to 0.24 ns edges at ss_hot (Ready logic failures,
"Rebuilt GO latches too weak for their fan-out").

The clock gate at the CLK pin is now a nand2_2 of CLK and a latched enable,
driven by an inv_8. The latch (sg13g2_dllrq_1) takes the delayed EN while
CLK is low and is clocked through an and2 with EN, so EN never makes a runt
pulse and nothing toggles in power-down. The controller's ODD still selects
its bank captures. In a scratch deck of the old and the new clock gate, each
loaded by an inv_16, an inv_8 and 20 fF (runs ckgate_ss_hot and ckgate_tt,
schematic), CLK pin to CK takes 0.205 ns at ss_hot and 0.135 ns at tt
against 0.438 and 0.281 ns through the and2, lgcp_1 and buf_8. With EN
rising while CLK is high, the first CK pulse comes whole at the next rising
edge, and with CLK running and EN low the gate draws 0.026 uA.

ready_bench, rerun with the rebuilt logic (runs r5_ready_tt, r5_ready_ss_hot,
r5_ready_ss_cold and r5_ready_ff_cold, schematic, stand-in comparators with
real 105 fF fire lines). The figures are from python/forswap/ready.py of
this change on each run's waveforms. The stand-ins decide 0.1 ns after they
fire and reset 0.1 ns after their fire line falls. A segment is the slowest
seen in the run, so the flash cycle, their sum, is an upper bound.

| figure (ns) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| local CK to the first firing | 0.569 | 0.888 | 0.887 | 0.391 |
| CK to ARM settled | 0.323 | 0.501 | 0.502 | 0.220 |
| GO to a fire line | 0.352 | 0.555 | 0.567 | 0.232 |
| stand-in decision, fire line to DP or DN | 0.109 | 0.111 | 0.111 | 0.111 |
| resolved-line stand-in, DP or DN to VALID | 0.091 | 0.129 | 0.130 | 0.065 |
| VALID to DONE, search | 0.177 | 0.273 | 0.273 | 0.117 |
| VALID to DONE, flash | 0.308 | 0.515 | 0.538 | 0.209 |
| DONE to GO falling | 0.192 | 0.307 | 0.311 | 0.130 |
| GO falling to the bank gate closed | 0.130 | 0.205 | 0.211 | 0.089 |
| bank gate closed to the fire lines low | 0.143 | 0.225 | 0.225 | 0.097 |
| fire lines low to VALID low (stand-in reset and resolved line) | 0.242 | 0.310 | 0.307 | 0.205 |
| VALID low to idle | 0.355 | 0.569 | 0.575 | 0.234 |
| idle to GO | 0.210 | 0.263 | 0.267 | 0.115 |
| flash cycle, GO to GO (sum of the rows from GO to a fire line on) | 2.134 | 3.189 | 3.241 | 1.487 |
| DONE to idle | 1.057 | 1.605 | 1.621 | 0.746 |
| bank gate closed to the first output falling | 0.183 | 0.246 | 0.247 | 0.144 |
| slowest edge of GO lines, bank gates and fire lines | 0.122 | 0.170 | 0.153 | 0.090 |
| failed checks | 0 | 0 | 0 | 0 |
| CPU seconds of the run | 492 | 491 | 823 | 552 |

The same bench on the logic before this change (runs base_ready_tt and
base_ready_ss_hot in this worktree, base_ready_ss_cold and base_ready_ff_cold
in a checkout of the previous commit, schematic) gave:

| figure (ns) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| local CK to the first firing | 0.641 | 0.999 | 0.996 | 0.436 |
| DP or DN to DONE, search | 0.185 | 0.287 | 0.292 | 0.128 |
| DP or DN to DONE, flash | 0.437 | 0.704 | 0.724 | 0.289 |
| DONE to GO falling | 0.179 | 0.278 | 0.277 | 0.123 |
| GO falling to the bank gate closed | 0.077 | 0.116 | 0.116 | 0.052 |
| GO falling to the fire lines low | 0.211 | 0.327 | 0.318 | 0.143 |
| DONE to idle | 1.061 | 1.595 | 1.616 | 0.764 |
| slowest edge of GO, bank gates and fire lines | 0.189 | 0.287 | 0.265 | 0.126 |
| failed checks | 0 | 0 | 0 | 0 |
| CPU seconds of the run | 647 | 629 | 847 | 523 |

At ss_hot the rebuilt logic starts a search 0.11 ns sooner (0.89 against
1.00 ns from the local CK), and its bank gates and fire lines switch in
0.10 ns against 0.29 ns before. The rest of the loop is no faster. DP or DN
to GO falling takes 0.71 ns in a search (0.40 ns through the resolved line
and the two done levels, 0.31 ns through the latch) against 0.57 ns before,
about 0.95 ns in a flash as before, and DONE to idle is unchanged at 1.6 ns.
The levels that remain are slow cells:
- the or2 stand-in and the a21o of the search end are two stages each;
- the flash end and the idle tree pass a four-transistor stack at both of
  their levels (0.52 and 0.57 ns at ss_hot);
- the nand2_2 latches have 0.19 to 0.21 ns edges at a fan-out of four, and
  their GO lines 0.13 to 0.17 ns, which misses the 0.1 ns budget;
- the bank gates and fire lines rise in 0.101 to 0.102 ns, 1 to 2 ps over
  the budget, and fall in 0.08 to 0.095 ns.

Fewer levels therefore did not buy the 0.12 ns a level that the plan
assumes at ss_hot. The comparator's own VALID removes the or2 (0.13 ns),
and the rest needs cells of one stage at a fan-out near two, which the
library has only as inverters.

The sweep of ready_bench is unchanged, because each of its points serves
its purpose. The rebuilt logic has 696 MOS against 760. Its CPU seconds a
corner are 492, 491, 823 and 552 at tt, ss_hot, ss_cold and ff_cold against
647, 629, 847 and 523 before. The same deck's CPU seconds vary by about 15%
between runs on this shared machine (569 and 492 at tt in runs r4_ready_tt
and r5_ready_tt, which differ only in internal net names), so only the
saving at tt and ss_hot is clearly more than that.

The planted fault ready_gate_unbuffered now drives each bank gate from an
inv_1 in place of its inv_16. On a patched copy it gives 265 failed checks
at ss_hot (run fault_ready_ss_hot, schematic): the gate closes after the fire
lines fall, and GO and the last-channel latch, which follow the bank gates,
come too late for their conversions.
## The DAFS condition on the drawn array

The plan holds the loop to two numbers (Timing, The DAFS condition): the
search cycle t_BS, from the CLK pin to the array idle again, at most 0.9 T at
tt, and t_BS plus the flash cycle t_FL, from one GO to the next, at most 2 T
at ss_hot. We read both, with every segment of the loop, from internal nodes
of 9-cycle runs of the near-Nyquist sine at 250 MS/s on the extracted array.
The scratch deck is adc_power's with the clock, the local CK, the GO latch,
DONE, READY, BFL, both bank gates, fire lines 4, 8 and 12 and the outputs of
comparators 4, 8 and 12 saved, run with `signoff sim` at one corner in a
scratch configuration that includes the project's limits. Each figure is the
value of one named cycle, read at half the supply.

"Before" is commit 0c8683d (the lock's new tlogic of 0.8 ns at tt and 1.35
ns at ss_hot, every circuit as in the CI run of c14dccb), runs base_loop_tt
and base_loop_ss_hot. "After" is commit 756515e with the ready logic
rebuilt to its level budgets, runs after_loop_tt and after_loop_ss_hot.

| segment | budget tt / ss_hot | before, tt / ss_hot | after, tt / ss_hot |
|---|---|---|---|
| CLK pin to the local CK | 0.2 / 0.3 ns | 0.28 / 0.44 ns | 0.14 / 0.21 ns |
| CLK pin to the first firing (CKA8 or CKB8), search | 0.65 / 1.0 ns | 0.93 / 1.48 ns | 0.72 / 1.13 ns |
| search step, fire line 8 to fire line 4 or 12 | 0.45 / 0.7 ns | 0.78 / 1.32 ns | 0.80 / 1.37 ns |
| search, CLK pin to DONE | 2.9 / 4.4 ns | 4.35 ns / killed at 6.77 ns | 4.16 / 6.45 ns |
| DONE to GO falling | | 0.09 ns / | 0.14 ns / |
| DONE to the array idle | 0.7 / 1.1 ns | 1.20 / 1.78 ns (kill to idle) | 1.18 / 1.85 ns |
| flash, GO to DONE | 0.8 / 1.3 ns | 1.45 / 2.24 ns | 1.36 / 2.06 ns |
| flash, DONE to the array idle | | 1.22 ns / | 1.29 / 1.68 ns |
| t_BS, search cycle, CLK pin to idle | 3.6 / 5.1 ns | 5.55 ns (1.39 T) / 8.55 ns | 5.34 ns (1.34 T) / 8.30 ns |
| t_FL, flash cycle, GO to the next GO | 1.7 / 2.6 ns | 2.9 / 4.4 ns | 2.8 / 4.0 ns |
| t_BS + t_FL at ss_hot | 8 ns (2 T) | 12.95 ns | 12.3 ns |
| flash fraction of the run | | 0.67 / 0.5, half the samples lost | 0.67 / 1.0 after the first search, none lost in this run (see below) |

The DAFS condition is missed at both corners, before and after. At tt a
search is still idle 1.34 T after its edge, so the two conversions after it
run as flashes, as before. At ss_hot the rebuilt loop has two steady states:

- In the sine run above the first search ended 6.45 ns after its edge, just
  before its kill, and from then on each conversion was a flash that started
  0.71 ns after its own edge (the array is still busy at the edge), was
  decided 2.06 ns later, well before its deadline, and left the array idle
  0.45 ns after the next edge, so no sample was lost.
- On the ramp of the CI run of fb5772e, and in a 5-sample ramp read from
  internal nodes (run ramp_dbg_ss_hot, same commit), the first search (at
  -425 mV) was killed at its deadline, and from then on each conversion
  started only about 1.0 ns after the next edge, as a flash, and was killed
  at that cycle's falling edge about 1.6 ns later, before its 2.06 ns flash
  could end. Every code after the first two is then forced, and the ramp at
  ss_hot read codes 13 to 15 for inputs from -373 mV up (28 samples lost, 11
  codes missing).

The clock gate (0.23 ns at ss_hot) and the start (0.26 ns) put the flash
cycle just under one period, which is what the first state needs, but
nothing brings a loop that has fallen one cycle behind back to it: the
comparator's step and the return to idle are unchanged, so a search is
still 2.1 T long at ss_hot and a flash that starts late never ends before
its kill (Ready logic failures, "Rebuilt loop one cycle behind at ss_hot").

A whole-converter cycle cost 42 s of CPU at tt and 29 s at ss_hot before
(2193 and 1597 time points in 9 cycles), and 46 s and 37 s after (2293 and
1826 points), with the machine fully loaded in both cases, so the timings
compare only roughly. At ss_hot more conversions run, and each draws more
time points.

The model's own loop bench (the loop without the track-and-hold and the
controller, one search then a flash, run model_loop_ss_hot of the rebuilt
logic, extracted array) reads at ss_hot: CLK pin to CK 0.18 ns, CK to GO
0.52 ns, GO to the first fire line 0.40 ns, a parent's decision to its
child's fire line 0.57 ns, the last decision to DONE 0.49 ns, DONE to GO
falling 0.23 ns, search from the CLK pin to DONE 6.77 ns (7.01 ns before,
run model_nom_ss_hot), GO falling to the flash's GO 1.92 ns (2.21 ns), and
the flash's GO falling to idle 1.77 ns (1.81 ns).

## Resolved lines active low, a two-input idle tree and nor2_2 fire gates

In the loop of commit 599114d the ready logic still read each comparator
through an or2 stand-in for its VALID output, and its trees were built of
and4, nor4 and nand4 cells. At ss_hot the late steady state (above) missed
its kill by 40 to 100 ps in every cycle, so the loop needed only a little
more speed in the flash cycle to leave it. We read the loop from internal
nodes as before (9-cycle near-Nyquist sine, extracted array, 250 MS/s),
now with every deck at trtol 7 (README, CI time). "Before" is commit
599114d, runs x7_tt and x7_ss_hot; "after" is the change below, runs a4_tt
and a4_ss_hot. Figures are each cycle's value read at half the supply,
given as a range over the cycles of the run.

| segment | budget tt / ss_hot | before, tt / ss_hot | after, tt / ss_hot |
|---|---|---|---|
| CLK pin to the local CK | 0.2 / 0.3 ns | 0.14 / 0.21 ns | 0.14 / 0.21 ns |
| CLK pin to the first firing, search | 0.65 / 1.0 ns | 0.73 / 1.14 ns | 0.74 to 0.75 / 1.17 ns |
| search step, fire line 8 to fire line 4 or 12 | 0.45 / 0.7 ns | 0.80 to 0.87 / 1.36 ns | 0.76 to 0.83 / 1.29 ns |
| search, CLK pin to DONE | 2.9 / 4.4 ns | 4.11 to 4.18 / 6.49 ns | 3.91 to 4.00 / 6.11 ns |
| search, DONE to the array idle | 0.7 / 1.1 ns | 1.19 to 1.23 / 1.84 ns | 1.12 to 1.13 / 1.79 ns |
| flash, GO to DONE | 0.8 / 1.3 ns | 1.28 to 1.37 / 2.09 ns, then killed | 1.14 to 1.19 / 1.79 to 1.85 ns |
| flash, DONE (or kill) to the array idle | | 1.30 / 1.77 ns | 1.18 to 1.19 / 1.87 to 1.89 ns |
| t_BS, CLK pin to idle | 3.6 / 5.1 ns | 5.30 to 5.40 ns (1.33 to 1.35 T) / 8.33 ns | 5.03 to 5.12 ns (1.26 to 1.28 T) / 7.90 ns |
| t_FL, flash GO to the next GO | 1.7 / 2.6 ns | 2.8 ns / 4.0 ns, set by the kill | 2.5 ns / 3.95 to 4.0 ns |
| t_BS + t_FL at ss_hot | 8 ns (2 T) | 12.3 ns | 11.9 ns |
| conversions as flashes in the run | | 5 of 8 / 7 of 8 | 4 of 8 / 7 of 8 |

At tt, t_FL is the sum of its parts, because each flash after a search
ends before the next edge. At ss_hot it is read from one GO to the next.

What changed, and what each step gave at ss_hot (the steady state after the
first search, runs vv_ss_hot, var1_ss_hot, var2_ss_hot, var3_ss_hot and
a4_ss_hot):

- Resolved lines active low (V1_N to V15_N, nor2 on DP and DN), so the
  search end is nand4 into o21ai and the flash end nor4 into nand4, three
  stages where the or2 lines needed five. DONE came 50 to 110 ps earlier,
  but the idle tree (nand4 into nor4) was as slow as before, and the loop
  stayed in its late state, each flash ending 40 ps after its kill.
- The fourteen enabled fire gates as nor2_2. In a flash they had fired
  0.15 ns after comparator 8, because a nor2_1's rise through two PMOS in
  series into a buf_16's input is slower than comparator 8's inv_1. They
  now fire with it, and the search step shortened too.
- The resolved lines as nor2_2, for the four tree inputs each drives.
- The idle tree as two-input gates (nand2, nor2, nand2, nor2_2), four
  levels in place of two. The nand4 into nor4 took 0.56 ns from the last
  resolved line to IDLE at ss_hot, mostly in the nor4's rise. With this
  step the flashes ended before their kill and the GO of each came 0.24 to
  0.38 ns after the edge.
- inv_8 in place of inv_4 on FIREA_N and FIREB_N, whose fourteen nor2_2
  loads had slowed their edge to 0.29 ns (ready_bench at ss_hot, run
  rv3_ss_hot). t_FL fell below one period, so a late loop now catches up:
  the GO of each flash came 0.18 ns after the edge and then earlier, by
  about 50 ps a cycle.

The DAFS condition is still missed at both corners. What it bought is the
slow corners' function: the ramp at ss_hot, which in the CI run of commit
fb5772e lost 28 samples, missed 11 codes and erred by 14 LSB, lost none,
missed none and erred by 1 LSB on the extracted array (run ramp_v3_ss_hot,
before the inv_8 step), and adc_wake at ss_hot, which had given no good code
in the landing run of 599114d, read its first good code after 6 cycles (run
wake_v3_ss_hot). The level budgets of the idle tree (two levels from the
resolved lines to idle) are now exceeded by two levels. The four levels
were faster than the two of four-input gates at every corner where we read
them: 0.43 against 0.57 ns at ss_hot and 0.18 against 0.23 ns at ff_cold
from the last resolved line to IDLE in ready_bench (runs rv3_ss_hot and
rv3_ff_cold against the CI run of fb5772e), and 1.12 against 1.19 ns from a
search's DONE to idle at tt. ss_cold was not read.

## The loop with the unit sized by position

The comparator unit sized by position (Comparator) replaced the first
drawn unit after the change above. We read the loop again in the same
9-cycle runs (runs u_tt and u_ss_hot, extracted array) and set it beside
the runs a4_tt and a4_ss_hot of the first unit with the same ready logic.

| segment | first unit, tt / ss_hot | unit by position, tt / ss_hot |
|---|---|---|
| CLK pin to the first firing, search | 0.74 to 0.75 / 1.17 ns | 0.74 to 0.75 / 1.16 ns |
| search step, fire line 8 to fire line 4 or 12 | 0.76 to 0.83 / 1.29 ns | 0.91 to 1.16 / 1.85 ns |
| search, CLK pin to DONE | 3.91 to 4.00 / 6.11 ns | 4.08 to 4.36 ns / killed at 6.71 ns |
| search, DONE to the array idle | 1.12 to 1.13 / 1.79 ns | 1.01 to 1.02 / 1.35 ns from the kill |
| flash, GO to DONE | 1.14 to 1.19 / 1.79 to 1.85 ns | 1.14 to 1.29 / 1.79 to 2.21 ns |
| flash, DONE to the array idle | 1.18 to 1.19 / 1.87 to 1.89 ns | 1.03 to 1.04 / 1.57 to 1.68 ns |
| t_BS, CLK pin to idle | 5.03 to 5.12 ns (1.26 to 1.28 T) / 7.90 ns | 5.09 to 5.37 ns (1.27 to 1.34 T) / 8.06 ns |
| t_FL, flash GO to the next GO | 2.5 / 3.95 to 4.0 ns | 2.3 / 3.71 to 4.15 ns |

The new unit resets faster, as cmp_tdec says (0.398 against 0.677 ns at
ss_hot), so every return to idle is 0.1 to 0.3 ns shorter. Its decisions
in the converter are slower than in cmp_tdec, though: the first firing of
comparator 8 took 1.30 ns to decide at ss_hot and 0.80 ns at tt, against
0.80 and 0.51 ns for the first unit on the same sample, and the search step
grew where cmp_tdec has it shorter (0.747 against 0.885 ns at tt). cmp_tdec
holds its inputs and taps on ideal sources. In the converter the ladder
was still settling from power-down in these runs: its taps sat 90 to 200 mV
above their voltages 5 ns after EN and 30 to 50 mV above 35 ns after it
(run taps_tt), and a flash moves threshold 15 of the new unit by 33 to
36 mV (cmp_kick) against -21 and -8 mV for the first. We take these two as
the likely causes; the decision times were not read again after the ladder
had settled.
The slow corners still convert: the ramp at ss_hot and at ss_cold lost no
sample, missed no code and erred by 1 LSB (runs ramp_u_ss_hot and
ramp_u_ss_cold).

## The mode held until a late GO

Holding BF closed while a start was pending (Ready logic, mode latch) added
a nor2 on BF's gate and nothing on the loop's paths (BF is gone since, see the
last section). We read the loop at
ss_hot before and after it in 9-cycle runs of adc_power's sine on the
extracted array (runs loop_old_ss_hot and loop_new_ss_hot). One search ran,
then eight flashes.

| segment at ss_hot | budget | before | after |
|---|---|---|---|
| CLK pin to the first firing, search | 1.0 ns | 1.16 ns | 1.16 ns |
| search step, fire line 8 to fire line 12 | 0.7 ns | 1.85 ns | 1.85 ns |
| search, DONE to the array idle | 1.1 ns | 1.20 ns | 1.21 ns |
| flash, GO to DONE | 1.3 ns | 1.47 to 1.91 ns | 1.48 to 1.91 ns |
| flash, DONE to the array idle | | 1.57 to 1.68 ns | 1.56 to 1.68 ns |
| t_BS, CLK pin to idle | 5.1 ns | 8.06 ns | 8.06 ns |
| t_FL, flash GO to the next GO | 2.6 ns | 3.69 to 4.15 ns | 3.70 to 4.14 ns |

t_BS + t_FL is about 12 ns against the DAFS condition's 8 ns, as before.

## The loop with 6 pF hold capacitors

The track-and-hold's hold capacitors and switches doubled, which adds gate
load on CK and ARM and nothing else on the loop's paths. We read the loop at
ss_hot in 10-cycle runs of adc_power's sine on the extracted array, saving
the local CK, both GO latches, SEARCH_N, FLASH_N, IDLE and the fire lines and
outputs of comparators 4, 8 and 12, before (run loop0_ss_hot, commit
9b5bbf4) and after (run loop7_ss_hot). One search ran, then eight flashes.
The same script read both runs, so its flash figures differ a little from
the table above, which read other nodes. A third run has the 6 pF hold
capacitors and the comparator variant with 1.5u NAND PMOS, which did not
land (run loop5_ss_hot;
Comparator failures, "Channel B of the middle units decides too slowly at
ss_hot").

| segment at ss_hot | budget | before | after | 1.5u NAND PMOS |
|---|---|---|---|---|
| CLK pin to the first firing, search | 1.0 ns | 1.16 ns | 1.17 ns | 1.17 ns |
| search step, fire line 8 to fire line 12 | 0.7 ns | 1.85 ns | 1.84 ns | 1.68 ns |
| search, DONE to the array idle | 1.1 ns | 1.21 ns | 1.14 ns | 1.62 ns |
| flash, GO to DONE | 1.3 ns | 1.79 to 2.19 ns | 1.77 to 2.57 ns | 1.66 to 2.29 ns |
| flash, DONE to the array idle | | 1.56 to 1.68 ns | 1.33 to 1.69 ns | 1.64 to 1.69 ns |
| t_BS, CLK pin to idle | 5.1 ns | 8.06 ns | 8.06 ns | 7.85 ns |
| t_FL, flash GO to the next GO | 2.6 ns | 3.71 to 4.13 ns | 3.71 to 4.19 ns | 3.59 to 4.27 ns |

The hold capacitors leave the loop where it was, and t_BS + t_FL stays near
12 ns against the DAFS condition's 8 ns.

## Mode latch held from the pending start

BFLI, the latch that holds a conversion's mode, was made to close on an a21o
of IDLE and PEND with GO instead of on GO alone (Ready logic failures, "Mode
latch resolved after GO"; replaced since, see the last section). That change
added one cell and a load on IDLE and PEND, neither of which is on the path
from CK to GO. ready_bench before and after it (runs rdy0_* on commit
9f39de1 and rdy_* on that change, schematic, stand-in comparators):

| figure (ns) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| local CK to the first firing | 0.587 / 0.588 | 0.915 / 0.917 | 0.914 / 0.917 | 0.402 / 0.403 |
| GO to a fire line | 0.278 / 0.278 | 0.436 / 0.436 | 0.445 / 0.445 | 0.185 / 0.185 |
| DONE to idle | 0.936 / 0.944 | 1.405 / 1.412 | 1.419 / 1.431 | 0.674 / 0.680 |
| idle to GO | 0.230 / 0.241 | 0.453 / 0.445 | 0.419 / 0.409 | 0.192 / 0.191 |
| flash cycle, sum of the slowest segments | 1.922 / 1.940 | 2.962 / 2.971 | 2.969 / 2.971 | 1.411 / 1.408 |
| failed checks | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

The loop of the whole converter, read as in the sections above from
10-cycle runs of adc_power's sine on the extracted array (runs loop7_tt and
loop7_ss_hot on commit 9f39de1, loopr_tt and loopr_ss_hot on this change).
A range is over the conversions of the run of that kind. At tt the run has
four searches and four flashes, and at ss_hot one search and seven flashes.

| segment | budget tt / ss_hot | before, tt / ss_hot | after, tt / ss_hot |
|---|---|---|---|
| CLK pin to the first firing, search | 0.65 / 1.0 ns | 0.75 / 1.17 ns | 0.75 / 1.17 ns |
| search step, fire line 8 to fire line 4 or 12 | 0.45 / 0.7 ns | 0.91 to 1.15 / 1.84 ns | 0.90 to 1.15 / 1.85 ns |
| search, DONE to the array idle | 0.7 / 1.1 ns | 1.01 to 1.02 / 1.14 ns | 1.01 to 1.03 / 1.15 ns |
| flash, GO to DONE | 0.8 / 1.3 ns | 1.13 to 1.30 / 1.77 to 2.57 ns | 1.13 to 1.33 / 1.78 to 2.30 ns |
| flash, DONE to the array idle | | 1.04 to 1.05 / 1.33 to 1.69 ns | 1.04 to 1.06 / 1.56 to 1.70 ns |
| t_BS, CLK pin to idle | 3.6 / 5.1 ns | 5.09 to 5.42 / 8.06 ns | 5.10 to 5.42 / 8.07 ns |
| t_FL, flash GO to the next GO at ss_hot | 2.6 ns at ss_hot | 3.69 to 4.19 ns | 3.71 to 4.16 ns |

At tt and in the search at ss_hot no segment moves by more than the 10 ps
that ready_bench shows. The flash segments at ss_hot spread differently in
the two runs: the shortest flash DONE to idle was 1.33 ns before and is
1.56 ns after, and the longest flash GO to DONE 2.57 ns before and 2.30 ns
after. Which conversions differ between the runs was not traced. The DAFS
condition is missed as before: a search at tt is idle 1.27 to 1.36 T after
its edge, and t_BS + t_FL at ss_hot is about 12 ns against 8 ns.

## Mode latch closed at the edge, and a start that waits for the mode

BFLI is now a pair of nand2_2 that takes BUSY directly and closes at the
edge on an idle array, and a start waits for SETTLED (Ready logic failures,
"Mode latch resolved after GO, in the whole converter"). SETTLED enters each
GO set through an and2 with the kill, so the set is still a nand3 and the
start path from CK or IDLE to GO has the same cells as before. We read the
loop from 11-cycle runs of adc_power's sine on the extracted array, as in the
sections above: runs loopb_tt and loopb_ss_hot on commit 6766a98, and
loopa_tt and loopa_ss_hot on this change. A range is over the conversions of
the run of that kind. Both tt runs had five searches and five flashes, and
both ss_hot runs one search and eight flashes.

| segment | budget tt / ss_hot | before, tt / ss_hot | after, tt / ss_hot |
|---|---|---|---|
| CLK pin to the first firing, search | 0.65 / 1.0 ns | 0.751 to 0.755 / 1.175 ns | 0.744 to 0.776 / 1.166 ns |
| search step, fire line 8 to fire line 4 or 12 | 0.45 / 0.7 ns | 0.907 to 1.151 / 1.845 ns | 0.905 to 1.159 / 1.844 ns |
| search, DONE to the array idle | 0.7 / 1.1 ns | 1.015 to 1.027 / 1.311 ns | 1.014 to 1.024 / 1.316 ns |
| flash, GO to DONE | 0.8 / 1.3 ns | 1.126 to 1.291 / 1.783 to 2.299 ns | 1.128 to 1.284 / 1.780 to 2.246 ns |
| flash, DONE to the array idle | | 1.042 to 1.053 / 1.574 to 1.703 ns | 1.043 to 1.058 / 1.595 to 1.698 ns |
| t_BS, CLK pin to idle | 3.6 / 5.1 ns | 5.095 to 5.477 / 8.078 ns | 5.127 to 5.474 / 8.078 ns |
| t_FL, flash GO to the next GO | 1.7 / 2.6 ns | 2.995 to 3.204 / 3.720 to 4.224 ns | 3.012 to 3.168 / 3.713 to 4.129 ns |

At tt the one search whose array went idle closest to its edge (0.342 ns
before the local CK) started 40 ps later than before (GO 0.519 against 0.479
ns after the pin), because the pair was still settling from that idle. The
other searches started within 4 ps of before. The DAFS condition is missed
as before: a search at tt is idle 1.28 to 1.37 T after its edge, and t_BS +
t_FL at ss_hot is about 12 ns against 8 ns.

## Comparator latch NMOS at 8u

The latch NMOS of the comparator unit is now 8u/0.2u (Comparator failures,
"Offset sigma over 6 mV at ff, 1.08 V and 85 C with the product's drive").
We read the loop at tt as in the section above, before (run loopa_tt) and
after (run loopc_tt, commit b109060), on the extracted array. The loop at
ss_hot was not read for this change.

| segment | budget tt | before | after |
|---|---|---|---|
| CLK pin to the first firing, search | 0.65 ns | 0.744 to 0.776 ns | 0.744 to 0.755 ns |
| search step, fire line 8 to fire line 4 or 12 | 0.45 ns | 0.905 to 1.159 ns | 0.893 to 1.032 ns |
| search, DONE to the array idle | 0.7 ns | 1.014 to 1.024 ns | 1.023 to 1.041 ns |
| flash, GO to DONE | 0.8 ns | 1.128 to 1.284 ns | 1.139 to 1.273 ns |
| flash, DONE to the array idle | | 1.043 to 1.058 ns | 1.058 to 1.088 ns |
| t_BS, CLK pin to idle | 3.6 ns | 5.127 to 5.474 ns | 5.016 to 5.390 ns |
| t_FL, flash GO to the next GO | 1.7 ns | 3.012 to 3.168 ns | 3.010 to 3.282 ns |

The wider latch regenerates faster, so the slowest search step is 0.13 ns
shorter, and it resets more slowly, so the array goes idle 10 to 30 ps later
after DONE. Both runs had five searches and five flashes. A search at tt is
still idle 1.25 to 1.35 T after its edge, so the DAFS condition is missed as
before.
