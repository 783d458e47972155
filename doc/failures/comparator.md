# Comparator and ladder

All from standalone schematic runs of the block benches while designing.

## Decisions that depended on the previous firing

**Cause.** The tail sources recharged slowly through the input devices, so
the drain nodes started each firing unbalanced. **Fix.** PMOS precharge on
the tail sources.

## The idle channel steered the latch

More than 40 mV of error. **Cause.** The idle channel's precharged sources
dumped charge into the drain nodes late in the evaluation. **Fix.** Drain
switches gated by SA and SB cut the unused channel off the latch.

## Channel selection in the clock path was slow

A NAND and an inverter on CK cost about 0.2 ns. **Fix.** The tails are
clocked by CK directly, with a static select device stacked above, and the
charge compensation is driven by an inverter on the selected pair's source.

## Hysteresis at ss_cold

More than 1 mV. **Cause.** The latch nodes did not finish resetting.
**Fix.** Equalizers on the latch and drain nodes.

## Hold nodes drooped 30 mV after a flash at ss_cold

**Cause.** The compensation clock fell slowly, so the dummies drew charge
after the hold switch had opened. **Fix.** The compensation inverter's NMOS
was raised to 4 um.

## Half-size compensation devices

A flash moved the threshold 9 mV from a search and the common mode 38 mV.
**Fix.** Full-size devices on the signal gates and 7.5 um on the reference
gates. They dominate the comparator's energy, which is now above its budget.

## Bench artefacts

The first firing after the operating point decided wrongly, and a 0.5 ns
reset window was too short. **Fix.** The benches fire each comparator once
before the first read and use longer reset windows.

## Per-channel tails: reset through two PMOS in series

The StrongARM candidate reset each node through two PMOS in series, one on each
fire line. At tt a node took 0.6 ns to recover, and the second of two firings at
the same +10 mV input decided low. **Fix.** One reset device a node, driven from
an OR of the two fire lines.

## Per-channel tails: the idle pair reached the StrongARM's latch

With both channels' pairs on the same drain nodes, the idle pair's floating tail
nodes discharged into those nodes once they fell below a threshold, late in the
evaluation. Comparators 15 and 8 carried 23 to 47 mV of offset of one sign that
depended on the idle channel's held sample. **Fix.** Drain select devices on
each channel's own fire line, and precharge of the channel's drains and tails
while its line is low, so the idle pair sits at VDD and is cut off from the
latch. The double-tail comparator was used for a while in between.

## First stage still discharged at the next firing

With 1.5 um precharge devices, the first-stage outputs needed about 0.5 ns to
recover at ss_hot, and a 0.4 ns reset window in the offset testbench repeated the
previous decision at every input. **Fix.** 2.5 um precharge devices; the offset
testbench leaves 0.7 ns between firings.

## Dummies driven from the fire line

Sources and drains of the dummies on the fire line put more than 200 fF of
channel on it while it was low, and the transient did not converge at ss_hot.
**Fix.** A local two-inverter buffer per channel. It is late (see the open
kickback item in the comparator note).

## Three-point fit of decision times in the offset search

The condition on ln|x - trip| had two roots between the bounds in some samples,
so the bisection on its sign failed, and a least-squares fit disagreed with a
bisection by 0.6 mV or more. **Fix.** Plain bisection, two comparators side by
side on the two channels.

## Offset of the double tail (open)

Sigma of 16 to 28 mV over 10 samples at tt and ss_hot, and 14.8 mV of systematic
offset at comparators 1 and 15. The latch PMOS pair has the largest sensitivity
found (more than 24 mV for a 20% width step at tt). Longer latch and stacked
devices, a weaker latch tail and a current-limited first-stage tail did not bring
the random part below 10 mV. Not fixed; the double tail was replaced by the
per-channel StrongARM.

## Per-channel StrongARM: taps still disturbed at the next firing

With 1u tail precharge devices and a 6u/4u compensation inverter, tap t15 was
24 mV above its rest value when the next firing began, 0.6 ns into the reset
at tt. **Cause.** The tails rose slowly, so the input channels returned their
charge to the taps well before the compensation node fell and the dummies took
it back. **Fix.** 3u tail precharge devices and a 12u/6u compensation inverter.
With no mismatch, comparators 1 and 8 on both channels and comparator 15 on
channel B then tripped within 1 mV of their thresholds at tt.

## Offset testbench: the first read of each phase

In the first version of the three-phase search, the first firing of each newly
selected line read low at the ideal threshold in every phase, and in 4 of 10
mismatch samples at tt comparator 1's search ended in the first bracket above the
threshold. **Cause.** A line's first firing after a long idle trips apart from
the firings that follow it by more than the first bisection step, and the
selections were also changed while the fire pulse was high. **Fix.** Each phase
starts with one unread firing, and the selections change only while the pulse
is low. The comparator's own dependence on the time since its last firing is
open (see the comparator note).

## Per-channel StrongARM: decision time (open)

0.86 to 0.90 ns at 5 mV at ss_hot against 0.8 ns. **Cause.** The tails fall
while the fire line is still rising, but the shared drain nodes are released
only once the NOR of the two lines and its inverter have switched, 0.1 to
0.2 ns later at ss_hot. By then the channel's own drain nodes are falling
through 0.3 V and the input pairs work in triode, so the latch starts from a
small difference. A stronger NOR and no equalizer on the drain nodes, a lighter
output stage, a larger latch and a lighter fire line each changed the decision
time by less than 20 ps or made it slower. Not fixed.

## Per-channel StrongARM: offset of comparators 1 and 15 (open)

With 8u/0.13u tails both tail nodes fall to near 0 V, so the 0.775 V pair
carries far more current than the 0.425 V pair, and the mismatch of the latch
and the strong pair is referred to the input through the weak pair's small
gain. Wider and longer inputs (10u/1.5u) or a latch at 0.25u length left
comparator 1 above 6 mV at tt in the first version of the search, which read
low, and slowed the decision by 80 to 130 ps at ss_hot. Tails of 2u/0.2u or
3u/0.13u lowered comparator 1's largest offset (sample 2 at ss_hot, 10.4 and
16.8 mV against 24.8 mV), but left more than two reads undecided within 1.3 ns
at ss_hot in every sample. Not fixed.

## Per-channel StrongARM: kickback and energy (open)

A flash moved comparator 15's threshold by 14 mV at tt against 5 mV. The
compensation node rises one inverter after the tails fall, and each tap carries
the inputs of two comparators on both channels, so in a flash the taps dip
before the dummies return their charge. A firing with its gate costs 0.79 pJ at
ss_hot against 0.3 pJ: the compensation inverter charges four 8 um2 dummies,
the tails are precharged to VDD, and the fire line carries 80 to 97 fF. Not
fixed.

## Offset testbench: decisions still open at ss_cold

With 1.3 ns fired in a 2 ns firing, every sample of cmp_offset at ss_cold had
more than two reads still open in one search and printed no figure. **Fix,
not yet in the bench.** A 2.4 ns firing with 1.7 ns fired gave figures at
ss_cold in a scratch copy of the bench. The tt, ss_hot and ff_cold figures in
the comparator note were taken with the 2 ns firing.

## Input stage by position: memory of the previous decision

The first cut of the per-channel StrongARM without tail precharge read
offsets of either about 0 or about 26 mV at comparators 1 and 15 over the
samples of cmp_offset at ss_hot (run c1_offset_ss_hot, schematic). Stepping one sample's input up from 350 mV
kept it low until 380 mV, and stepping it down from 386 mV kept it high down to
356 mV (dev runs in build/dev/o_V_ss_hot_1). **Cause.** The tails float and recharge through the input devices in
the reset, so the reset devices also carry the inputs' current, and 0.75 ns
after the fire line fell the latch still held 0.6 V against 1.1 V and the
drains 0.36 against 0.48 V. **Fix.** A PMOS equalizer across each latch pair
and each drain pair, and reset devices of 3u on the drains and 2u on the latch
nodes. The reset at ss_hot went from 0.55 to 0.32 ns (runs c1_tdec_ss_hot, c1b_tdec_ss_hot).

## Input stage by position: the current-source tail starved its pair

With the current source on the strong pair (candidate 2) the strong input
carried less than 1 uA 0.1 ns into a firing. **Cause.** The first gate driver
passed the 0.45 V bias through a PMOS, which cannot pass it. With an NMOS pass
of 1u the tail gate took 0.3 ns to reach the bias, and the bias node drooped
while it charged 15 gates. With a 4u pass and 2 pF on the bias node the gate
was on time, but the tail node floats up to about 0.5 V between firings and
the limited current needs most of the integration to pull it down. **Not
fixed.** It is why candidate 2 decides 0.18 to 0.35 ns later than candidate 1
and was not chosen.

## Input stage by position: firing-charge dummies on the fire line

Dummies of 1u and 2u with their source and drain on the fire line changed the
held inputs' step after a firing by 0.7 mV out of 12 to 18 mV and cost 80 ps
of step time, because their channel collapses while the fire line is still
below 0.3 V and carries only the charge of a device near its threshold.
cap_cmim capacitors from the fire line to each input cut the kick at the
decision from 8 and 11 mV to 1.4 and 0.5 mV, but moved the outer thresholds
further inward (-25 mV at comparator 15), because they push the taps and the
held inputs before the tails fall and the taps recover more slowly than the
held inputs. Without any cancellation a flash dropped the held common mode by
166 mV (run c1b_kick_tt). **Fix.** Full dummies whose source and drain follow
an inverter on the input's own drain. The common-mode step of a flash is 0.4
mV at tt and 7.9 mV at ss_hot (runs c1e_kick_tt, c1e_kick_ss_hot). Dummies of
three quarters of the weak inputs in the middle group left 13.9 mV at ss_hot
(run cwf_kick_ss_hot), so only the outer group keeps them.

## Input stage by position: a metastable latch read as decided

With the tails on, a latch held metastable sits at 0.48 to 0.58 V, and the
output NANDs of 2u PMOS against 3u/0.13u NMOS read DP, DN and VALID high at
every corner. **Cause.** The 0.13u NMOS has a threshold of about 0.45 V at the
slow corners, so it hardly conducts at the metastable level. A three-stage
output with a weak first PMOS read low but cost 0.2 to 0.3 ns. **Fix.** NAND
NMOS of 4u/0.2u, whose threshold is lower, against 1u PMOS (0.3u for VALID).
The metastable point reads 0.02 to 0.07 V, for 0.13 ns at 5 mV at ss_hot.

## Input stage by position: flash against search (open)

A flash moves threshold 15 by 32 to 34 mV at tt and ss_hot against 5 mV,
with and without the firing-charge dummies (runs c1b_kick_tt, c1c_kick_tt,
c1c_kick_ss_hot, cwf_kick_tt, cwf_kick_ss_hot). In the offset bench, comparator 15 on channel A and
comparator 1 on channel B, which fire together on the same taps, sit 5 to 7
mV from ideal in opposite directions, while the two searched beside
comparator 8 sit within 3 mV. Without mismatch, 100 pF on every tap halved
the outer comparators' error (-15.2 to -7.2 mV at comparator 15 on channel A,
ss_hot) and ideal hold sources changed it by 3 mV (dev runs s_nom_ss_hot,
s_tapdec_ss_hot and s_hold_ss_hot in build/dev).
The kick of the comparators that decide first reaches the taps and the held
inputs during the integration of the ones still deciding. Not fixed.

The error grows with temperature. On the extracted array at tt with bcs
passives the pair reads +2.4 and -5.6 mV at -40 C and +12.0 and -15.2 mV at
85 C, and at the crossing of fast devices, 1.08 V and 85 C it reads +15.2 and
-18.4 mV. Searched with the other's fire line held low, each stays within
6 mV of ideal at that crossing, at tt and at slow, cold and 1.32 V (Crossed
corners). **Cause.** The two share taps t1 and t15, which had one 0.49 pF
capacitor each, and each one's kick on the taps moved the other's threshold.
**Fix.** Three capacitors on t1 and t15 (Comparator, Outer taps). The pair
now reads +4.0 and -7.2 mV at that crossing and within 8.8 mV at every
locked corner. The flash shift itself is not fixed.

## The unit sized by position reads the near-Nyquist sine up to 4 LSB off

With the unit sized by position in the product, adc_power's 250 MS/s sine at
tt read codes up to 4 LSB off (CI run of d415a9a, extracted array), where
the first drawn unit had read within 1 LSB (CI run of fb5772e). The slow
ramp still errs by 1 LSB at most at every corner in the same run.

**Cause.** The ladder settles slowly after EN with this unit on its taps.
A run of adc_power's stimulus that saves the taps (run taps_tt, 9 cycles at
tt, extracted array) shows every tap still above its ideal voltage long
after EN at 1 ns: tap 8 by 199 mV at 6 ns, 116 mV at 16 ns and 53 mV at
36 ns, tap 4 by 171, 89 and 38 mV, tap 12 by 89, 76 and 30 mV. In power-down
the ladder's switch at the VREFN end opens and every tap rises to VREFP,
and after EN the taps' capacitance, several times larger with the new
unit's reference pairs and their firing-charge dummies, discharges through
the ladder's kilohm taps. At the first search (run c12_tt) tap 12 sat at
0.796 V and tap 4 at 0.685 V against 0.70 and 0.50 V, and comparator 12
decided high with the held input near 0 V. The errors of the later samples
(channel A's flashes read 1 to 2 LSB high up to 68 ns) fall in the same
slow tail, and the flash kick of this unit (+33 to +36 mV at comparator
15 in cmp_kick, against -21 and -8 mV for the first unit) adds to it: in a
6-cycle run that saves the held inputs, channel A's held differential moved
by 17 mV during a flash, against 3 mV with the first unit (runs held_new_tt
and held_old_tt, ready logic of commit 920bc4f). adc_wake also took 7 to 8
cycles to its first good code, against 5 to 6 with the first unit.

**Fix.** Not made. The row power_code_error is on the pending list with
these figures. The ladder must settle within a few cycles of EN with this
unit on its taps: a lower ladder resistance, a power-down that keeps the
taps near their voltages, or capacitance on the taps, each weighed against
the power row.

## Channel B of the middle units decides too slowly at ss_hot (open)

cmp_decision_time reads comparator 15 on channel A through the bench's own
firing gate and meets its 1.2 ns limit at 0.993 ns. Fired through its own
gate and buf_16, every unit of the extracted array on both channels takes up
to 1.2168 ns at ss_hot, on comparator 8, channel B (run tall0_ss_hot).
Channel B is 0.12 to 0.14 ns slower than channel A on every unit, and
comparators 5 to 11 about 0.18 ns slower than the outer eight.

**Cause.** DP and DN are NANDs of the two channels' latch nodes, with
channel A's node on the upper NMOS and channel B's on the lower one. When
channel B decides, the 1u PMOS must charge the stack's inner node through
the upper device besides DP's own load, and the middle units' wider input
devices already make their latches slower.

**Attempts** (extracted array, cmp_tdec_all at ss_hot; the other figures
from cmp_tdec, cmp_offset, cmp_kick and adc_sine at the corners named):

| attempt | slowest decision (ns) | outcome | runs |
|---|---|---|---|
| each NMOS stack split in two 2u stacks with the gate order swapped | 1.2507 (8A) | the wiring of the doubled stacks slowed both channels | tall2_ss_hot |
| channel B's node on the upper NMOS | 1.1829 (8A) | thresholds 15A and 1A moved to -10.4 and +10.4 mV at ss_cold (-8.8 and +8.8 before), past their limits, and 15A's 14 mV step grew by 9.5% | tall3_ss_hot, off3_ss_cold, tdec3_ss_hot |
| NAND PMOS 1.5u instead of 1u | 1.1082 (8B) | comparator 1A's offset sigma read 6.07 mV at ss_hot in the redrawn mismatch samples, past its 6 mV limit, and adc_sine at ss_cold lost 8 samples with the 3 pF hold capacitors (4 before) and read one conversion 7 LSB off with the 6 pF ones | tall4_ss_hot, tdec5_C, off5_C, sine53_ss_cold, sine5_ss_cold |

None landed. The third attempt decided faster on every unit and left every
threshold without mismatch where it was at all four corners, but it did not
hold every comparator row, which an earlier version of this note claimed:
the offset sigma of comparator 1A missed its limit at ss_hot (below). Comparator 15A
took the 14 mV step in 1.097 ns at ss_hot and 0.702 ns at tt (1.165 and
0.747 before), reset in 0.402 ns and fired for 1.001 pJ. With a latch held
metastable its NAND read 0.04 to 0.12 V over the corners against 0.02 to
0.06 V with 1u (operating points of the schematic unit with its latch nodes
tied, scratch decks). It was left out on the sine. The 7 LSB conversion is a
mode race in the ready logic that the faster loop reached (Ready logic
failures, "Mode latch resolved after GO"), since mended in the ready logic. The 8 lost samples with 3 pF,
at most 2 LSB off, were not traced. The drawn layout also changes the
extracted device numbering and so the mismatch draws: comparator 1A read a
sigma of 6.07 mV at ss_hot in that draw (run off5_ss_hot) against 5.59 mV in
the draw of the unchanged unit (run off0m_ss_hot), with the same input stage.
That is past the 6 mV limit, so the attempt would have failed cmp_offset_sigma
for comparator 1 at ss_hot even without the sine. A sigma of 30 samples is
known to about 13%, so the two draws do not differ in the design, but the row
is judged on the draw.

The 8u latch NMOS that mends the offset at ff, 1.08 V and 85 C (below) also
brings the slowest unit within the limit. Comparator 8 on channel B is still
the slowest and decides in 1.1607 ns at ss_hot (run l8_tall_ss_hot,
extracted array), so the row cmp_decision_time_all is met. The cause above
is not removed, and channel B is still 0.05 to 0.07 ns slower than channel A.

## Flash kick from the tails' turn-on (open)

A flash moves threshold 15 by about 33 mV against a search (kick_flash_search).
We split each unit's gate currents with 0 V sources in a flash at tt on the
schematic array, input at threshold 15. The charge is drawn as the tails turn
on, before any drain moves. The weak inputs of comparators 1 to 7 sit on HAP
at 0.775 V and each draws about 14 fC in the first 0.2 ns, against about 1.5
fC from HAN, so 0.1 ns after the fire line's mid-crossing the array has drawn
111 fC more from HAP than from HAN (37 mV on 3 pF). The dummies' 2u/1u drivers
lift CNx and CPx only about 0.25 ns after the drain has fallen, so the charge
comes back late. The tails float to about 0.22 V below the higher gate before
the firing, not a threshold below the lower one.

Schematic variants, cmp_kick and cmp_tdec on the array with 8 fF of estimated
wire (runs kN_C and tN_C; costs against the unchanged unit at the same corner):

| variant | kick tt / ss_hot (mV) | cost |
|---|---|---|
| unchanged | 33.0 / 33.9 | |
| neutralising MOS capacitors, gate on one held input, source and drain on the other side's drain node | threshold 15 at about -81 / -91 mV | reset +21%, energy +12% |
| dummies driven from the fire line, one node for all four | 34.9 / 29.8 | energy +2.7% |
| the same with stronger drivers | 24.5 / 22.1 | energy +5% |
| tap dummies on their own node, 10u/1u driver for the held-input dummies | 14.0 / 18.0 | energy +7% |
| the same with an NMOS follower from the fire line | 15.0 / 17.5 | energy +5% |
| the same with a quarter of both held-input dummies on the fire line | 5.9 / 7.5 | step +10.5%, reset +14.7% at ss_hot |
| a quarter of the weak input's dummy only on the fire line, latch reset 3u | 8.4 / 9.9 | step +8.5%, energy +8.6% |

The neutralisers form a channel on the drain node at the other input's gate
voltage, an input-dependent load that moves the threshold far more than the
kick. The last variant, 70 MOS a unit, also gave 5.75 and 6.75 mV at ss_cold
and ff_cold and kept every threshold of cmp_offset without mismatch within one
1.6 mV step. It is not drawn: its first inverter (1u PMOS, 3u NMOS) runs from
the fire line, its second drives the held-input dummies (10u PMOS, 1u NMOS)
and a third the tap dummies (2u, 1u), and the weak dummy's fire-line quarter
is 6u at the outer comparators, which the drawn 4u fingers cannot split.
Its dummies by position group, each at the group's input length:

| group | on HxP, driven | on RP, tap node | on HxN, driven | on RN, tap node | on HxN, fire line |
|---|---|---|---|---|---|
| 1 to 4, 12 to 15 | 8u, 2 fingers | 8u, 2 fingers | 18u, 4 fingers | 24u, 4 fingers | 6u, 1 finger |
| 5 to 7, 9 to 11 | 8u, 2 fingers | 8u, 2 fingers | 12u, 4 fingers | 16u, 4 fingers | 4u, 1 finger |
| 8 | 16u, 4 fingers | 16u, 4 fingers | 12u, 4 fingers | 16u, 4 fingers | 4u, 1 finger |
The 6 pF hold capacitors of the track-and-hold moved the bench's shift only
from 32.9 to 31.9 mV at tt and from 35.5 to 34.1 mV at ss_hot on the extracted
array (CI run of d415a9a with 3 pF, runs kick7_C with 6 pF), while the
common-mode step of a flash fell from 25.8 to 17.4 mV at ss_hot. Why the
shift hardly follows the hold capacitance is not traced.

## Offset sigma over 6 mV at ff, 1.08 V and 85 C with the product's drive

With each fire line driven through an inv_8, its firing gate and a buf_16,
as forswap_ready drives it, comparator 1 on channel A read 6.196 mV over
150 samples at ff, 1.08 V and 85 C (run po_offset, extracted array). The
inverter pair that stood in for the firing gate before read every sigma 6
to 11% lower on the same draws (run po_pair_ff_hot).

**Cause.** A design study on copies of the cut-out netlist kept the mismatch
of one device group at a time on the same 40 draws at that corner (runs
only_* in a helper's scratch folder, product's gates). The latch devices
alone gave 4.6 to 5.5 mV, the input pairs 2.0 to 3.2 mV, the tails under
0.8 mV and everything else about 1 mV. The latch's share dominates, and
the faster fire edge leaves it less divided by the input pairs' gain.

**Fix.** The latch NMOS is 8u/0.2u instead of 4u/0.2u, drawn as two 4 um
fingers in the same row, with the PMOS kept at 4u. The array's own sign-off
passed with its area unchanged at 83875 um2 (run forswap_array). The first
drawing of the same change (runs lat8_*) was held back for its thresholds,
which this one shares (below).

| figure, extracted array | 4u latch | 8u latch | run, 8u |
|---|---|---|---|
| offset sigma 1A at ff, 1.08 V, 85 C, 150 samples (mV) | 6.20 | 4.91 | l8_offset |
| largest offset sigma at that crossing (mV) | 6.20 (1A) | 5.12 (15B) | l8_offset |
| largest offset sigma at the locked corners, 30 samples (mV) | 5.997 (1A, ss_hot) | 5.09 (15B, ss_hot) | l8_offset |
| slowest decision at 5 mV, ss_hot (ns) | 1.2168 (8B) | 1.1607 (8B) | l8_tall_ss_hot |
| search step, tt and ss_hot (ns) | 0.747, 1.165 | 0.741, 1.156 | l8_tdec |
| reset, ss_hot (ns) | 0.398 | 0.426 | l8_tdec |
| energy, tt (pJ) | 0.996 | 0.994 | l8_tdec |
| flash kick, tt and ss_hot (mV) | 34.1, 36.9 | 34.9, 40.3 | l8_kick |
| enob_model, ss_hot, 10 samples (bit) | 3.612 | 3.694 | l8_model |

The 4u figures are from runs po_offset, tall0_ss_hot, unit_tdec_C and
cap_kick_C and, for the model, the CI run of 3f22105. The reset grew
by 28 ps and the flash kick by 3.4 mV at ss_hot. Neither was traced.

**Thresholds without mismatch (open).** With the 8u latch every measured
threshold moved the same way (comparators 15 and 8 down, comparator 1 up),
by up to 3.2 mV at the locked corners and up to 4.8 mV at ff, 1.08 V and
85 C. 1A reads +10.4 mV at ss_hot and ss_cold and 15A -10.4 mV at ss_cold,
past +-10 mV (run l8_offset), so cmp_systematic_1a and cmp_systematic_15a
miss. We traced the shift without mismatch at ss_hot and ss_cold:

- On the schematic the 4u and 8u latches give the same thresholds (runs
  l4s_nom and l8s_nom).
- On the extracted array the 4u unit, drawn again from its source, gives the
  thresholds of po_offset (run l4_nom). A 6u latch in two 3 um fingers
  (run l6_nom) and the 8u fingers turned with their drains toward the
  centre line (run lC_nom) give the 8u thresholds within one 1.6 mV step,
  with 1A at +10.4 mV at both corners.
- The wider core row changes the routing. LP now carries 0.5 to 0.6 fF more
  wire than LN on both channels of units 1, 8 and 15, where the 4u unit had
  LN 0.4 to 1.7 fF above LP. Ideal capacitors of 1.0 to 2.2 fF on the LN
  nodes of those units, which restore the 4u difference, brought 15A and 1A
  back to -8.8 and +8.8 mV at ss_cold and moved the other four back by 1.6
  to 4.8 mV (ngspice on a copy of run l8_nom's deck in
  build/scratch/bal_ss_cold).

So the shift comes from the latch nodes' wire imbalance, about 1.6 to 2.4 mV
a femtofarad, and not from the width. A drawn unit whose LN and LP carry
the same wire (a stub on LN, or mirrored tracks) should bring the thresholds
back. It was not tried in this round.
