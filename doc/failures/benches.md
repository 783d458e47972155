# Benches and measurements

## Whole-converter runs limited by the print step

The ready logic alone took 8.7 minutes of CPU for 40 ns.

**Cause.** `.tran 10p` caps ngspice's internal step at the print step, so a
40 ns run took 4,000 points at about 90 ms each (PSP devices through OSDI),
and the sparse solver was used.

**Fix.** The benches use `.tran 50p` and `.options klu`. The same deck then
took about a third of the time. Timing is read from interpolated crossings,
and the step is still cut by the truncation-error control at every edge.

## First good code paired with the wrong VALID pulse

The known-answer test of the wake figure read 7 cycles where the table held
10. **Cause.** The measurement took the first VALID pulse after the good
code's sampling edge, which belongs to an earlier conversion while the
pipeline is full. **Fix.** Each conversion keeps the rising edge of its own
VALID pulse, and the wake figure counts to that.

## Control commands that ngspice does not have

adc_pd used `cut` to drop its start-up, and adc_scaling used `mv` to keep
the table of its first transient. Neither is an ngspice command. The
power-down run of the first sign-off run gave no value, and the scaling run
of the CI run at commit 9da9b93 gave none either. **Fix.** The power-down
measurement skips the first 20% of its record itself, and the scaling deck
writes each table under its own name with `wrdata`.

## Near-threshold levels that never came near a trip point

adc_meta converted inputs at the ideal thresholds plus and minus 1 mV, while
the comparators trip several millivolts away (offset sigma about 5 mV, plus the
track-and-hold's pedestal). No input came within 1 mV of a real trip point,
so the row could not fail for the reason it exists.

**Fix.** adc_meta is now a command bench (`python -m forswap.meta`). It finds
every trip point of the same array, at the same corner and mismatch sample,
by a block search on both channels to 0.25 mV. A short converter run at the
trip points of thresholds 2, 8 and 14 fits the held sample against the input
on each channel, and the bench stops there if a channel is more than 20 mV or
10% off. The level run then places one input a threshold and channel 0.5 mV
above or below the trip point, and checks from the held nodes that the
comparator really saw it within 0.75 mV. A level that was not seen there
fails the run, because a pass would then mean nothing.

## Block search with both channels in one period

The first block search fired one comparator on channel A and another on
channel B in the same period, to halve its cost. In its first run (tt,
schematic, no mismatch) 24 of the 30 trip points were within 0.25 mV of the
ideal thresholds, while 3A, 5A, 9A, 6B, 11B and 14B moved by 0.75 to 20.25 mV.

**Cause.** The trip point of a comparator depends on the held input of the
channel that it does not convert. With comparator 8 alone searched on channel
A in the scratch run meta_xtalk (tt, schematic, no mismatch), its trip point was
-0.25 mV with channel B held at 0 V, -8.25 mV with B at +50 mV, +8.25 mV with
B at -50 mV and -25.75 mV with B at +350 mV. Comparator 8 of channel B moved
to +25.75 mV and -25.75 mV with channel A at -350 mV and +350 mV. We think the
idle input pair, whose drains are the latch's input nodes, conducts into its
floating tail once those nodes fall. The tail nodes were not probed.

**Fix.** The search fires one comparator a period. It takes the trip points in
the order of the converter's levels, and holds the other channel at the level
that channel will hold in the converter, which is the level of the conversion
before. In the converter that channel starts to track the next level half a
period after the edge, so a late decision still sees a moving input. The
level run reports each comparator's decision (side_misses) to show where the
converter's trip point differs from the block's. The dependence itself was a
property of that comparator. With the present comparator the trip points of
channels A and B agree within 0.3 mV at tt (scratch run of adc_meta,
schematic, no mismatch).

## First firing after a long rest read as undecided

In a scratch run of the block search at ss_hot (schematic, no mismatch), the
first firing of comparators 2 to 6 on channel B left the outputs 0.3 to 0.8 V
apart at the read, 1.25 ns after the fire line rose. The search takes such a
read as a metastable comparator, and ended on the ideal threshold after one
firing.

**Fix.** Each search fires its comparator once unread before the first step,
so every step follows a firing of the same comparator, as in cmp_offset.

## Coarse steps spent on a systematic error

With the present comparator the trip points lie inside the ideal thresholds
by about 3.6% of the threshold at ss_hot and 4% at tt (comparator 15 at
+337.25 and +335.75 mV, scratch runs of adc_meta, schematic, no mismatch).
Every outer search then spent four coarse steps, and the block search took
244 firings and 412 s of CPU at ss_hot.

**Fix.** A search starts from the same comparator's trip point on the other
channel, moved by the mean difference between the channels so far, or else
from a straight line through the channel's own trip points where the line
fits them within 2 mV, or else from their mean offset. The block search at tt
then took 132 firings and 255 s of CPU, three steps a search after the third
comparator (scratch run of adc_meta, schematic, no mismatch, on a machine
shared with three other simulations).

## Channel A's levels changed before its sample was held

In the CI run of commit cd30d9e, adc_meta stopped at its refinement at every
corner: channel A's held sample read 83 mV and -21% off its input at tt,
while channel B was within 2 mV. The bench changed each level 0.3 ns after the
pin edge before it. The new clock gate puts the internal CK 0.28 ns behind the
pin at tt, and the hold switch opens after that, so each of channel A's
samples caught part of the 50 ps step to the next level. Channel B looked
right only because the refinement plans B's and A's levels for the same
comparator back to back, so the level that followed a B sample was nearly its
own.

**Fix.** Each level changes 1.2 ns after the pin edge before it, after the
switch has opened at every corner and before the other channel starts to
track on the falling edge. In a rerun at tt (run lead_meta_tt, schematic, no
mismatch) channel A held its input within +0.7 mV and -0.97% and channel B
within -0.4 mV and -0.01%.

## cmp_tdec gave no figure on the drawn array

In the CI run of commit 1b79ef6 the array's own configuration printed no
decision time at ss_hot: the measure of the reset found no falling output.
The bench fired for 1.6 ns in a 2.5 ns cycle, which left 0.43 ns from the
fire line falling to the next read, and the drawn comparator's outputs take
0.66 ns to clear at ss_hot (0.39 ns on the schematic), because the drawn unit
adds 15 to 24 fF to each latch and drain node.

**Fix.** The cycle is 3 ns, with the same 1.6 ns of firing. On the extracted
array the bench now reads a decision time of 1.1998 ns, a reset of 0.677 ns
and a 14 mV step of 1.411 ns at ss_hot (scratch runs s2 arr_tdec_ss_hot and
ext_tdec_ss_hot). The schematic's figures did not move: 0.898 ns and
1.046 ns at ss_hot, 0.551 ns and 0.663 ns at tt.

## adc_meta stopped at ff_cold on its own stop time

The block search of adc_meta stopped at ff_cold with "transient ended ...
before ..." in the CI run of commit 1b79ef6. It sent each stop time to
ngspice with seven significant digits and then compared the time reached
with the unrounded value, so a stop time rounded down looked like a
transient that ended early.

**Fix.** The stop time goes over with thirteen digits, and the check allows
one part in 10^9 for the rounding.

## The model's sine reached the end codes

The model's ENOB record used a sine 0.2 dB below full scale. With the
mismatch of three of the ten samples the fitted amplitude and offset reached
the end codes (8.01 codes about 7.49 in sample 6), and the ENOB code refuses
a clipped record, so those samples gave no figure in the CI run of commit
1b79ef6.

**Fix.** The sine is 0.5 dB below full scale, which leaves about 6% for gain
and offset.

## cmp_offset left reads open on the extracted array at ss_cold

With the drawn array in the converter's configuration, 8 of the 30 samples
of cmp_offset at ss_cold printed "offset search failed" with every offset
inside the range, so each had more than two reads still open (run of
`signoff run signoff/forswap.toml --only spec` before this stop's commit).
The bench fired for 1.7 ns in a 2.4 ns cycle and read 0.1 ns before the end
of the firing. The drawn comparator decides about a third slower than its
schematic, and at the last steps of the bisection the overdrive is only a
few mV, so its decision no longer fit.

**Fix.** The bench fires for 2.1 ns in a 3 ns cycle and reads 0.1 ns before
the end of the firing, which leaves 0.85 ns for the reset. A run costs about
a quarter more CPU.

## adc_meta stopped on its step size at VREFP

With the extracted array, the block search of adc_meta stopped at tt and at
ff_cold with "Timestep too small ... trouble with node vrefp" (same run). The
model's array bench had met the same stop once on the schematic and repeats
such a run with gear integration.

**Fix.** adc_meta's block search does the same, through one helper that both
benches use.

## The model's block benches were too short for the drawn array

With the extracted array the model gave no figure at ss_hot (run of
`signoff run signoff/forswap.toml --only spec` before this stop's commit).
Samples 1 and 2 read six and seven decisions of comparator 1 still open in
the array bench, which fired for 1.3 ns in a 2 ns cycle, and samples 3 to 6
stopped in the loop bench because IDLE had not risen after the flash when
the run ended 13 ns after the first edge. model_agree stopped the same way
at ss_hot and ss_cold.

**Fix.** The block decks of adc_meta and the model fire for 2.1 ns in a
3 ns cycle, and the loop bench runs 17 ns after its first edge.

## CI past its two hours

The CI run of commit 163d6ce did not finish within CI's 120 minutes. Its
spec phase took 5505 s on 8 cores, and its fault phase was still running when
it was stopped.

**Cause.** Once the extracted array replaced the schematic, every bench that
holds the array paid for all 1555 of its transistors at every time point,
even where two comparators fire. The spec phase needed about 48,000 s of CPU
(cmp_offset 13,000, adc_meta 9,200, adc_ramp 5,800, the model 4,800,
model_agree 4,100, adc_wake 3,700), so it was bound by throughput. A fault
reruns its row with one core, and cmp_tail_weak reruns the model's ten
samples one after another at about 8 minutes each.

**Fix.** The benches that fire a few comparators at a time run on the array
cut down to those units (forswap.units): cmp_offset, and the model's
searches and decision times, where only the flash still needs the whole
array. A cmp_offset sample costs 12 to 18 s instead of 76 to 110 s, and a
model sample at ss_hot 222 s instead of 453 s. adc_wake stops two periods
after its first good code instead of running 28 periods (273 s of CPU
instead of 791 s at tt, with the same figure). In .ci/run the array's own
configuration and the tests run beside the converter's sign-off, whose fault
phase leaves most cores idle. adc_meta's block search stays on the whole
array: cut down to one unit at a time, its trips at tt moved by up to 3.8 mV
(run s3 meta_trips_tt against the CI run of 163d6ce), because the left-out
units' input pairs no longer load the held inputs, and the bench places its
levels within 0.75 mV of each trip.

## adc_meta held its levels 10 to 20 mV from their trips

In the CI runs of 163d6ce and c14dccb, adc_meta gave no figure at any
corner: 25, 24, 29 and 11 of its 30 levels (tt, ss_hot, ss_cold, ff_cold)
were held more than 0.75 mV from their trip as their comparator fired.

**Cause.** The bench placed each level by a straight line of held minus
input, fitted on six refinement conversions. In the converter the held
sample also carries the kick of every comparator that fired before the
level's own comparator in the same conversion (comparator 8, then 4 or 12,
and so on, or all fifteen in a flash), and that kick depends on the path and
the mode, so no line through six points places thirty levels. In the
placement run of this change at tt (run meta_tt, extracted array), the held
offset at the firing ran from -9.3 to +11.9 mV, +6.5 to +11.9 mV on channel
B's lower thresholds.

**Fix.** The refinement is gone, and the bench converts its thirty levels
once, at their seeded trips. It reads the held minus input at each level's
own firing, which gives each threshold of the assembled converter against
its ideal (the input whose held value meets the comparator's trip as it
fires), and prints their largest as trip_error_max_mv. While any level is
held more than 0.75 mV from its trip, bad_cycles is withheld and its row
fails as unmeasured. A second level run that moves each level by its own
measured offset took the levels held off their trip at tt from 25 to 5 of
30, with 0 bad cycles among the others (run meta_tt, commit f394d66), but it
doubled the bench's converter cycles, and in the CI run of fb5772e adc_meta
at ff_cold alone ran past 90 minutes, which would have taken CI past its
two hours, so it was taken out again. The five levels it still missed had
changed path or mode between its two runs.

## A ramp of one sample a code read a narrow code as missing

To save CI time, adc_ramp was cut from 34 samples (two a code) to 18, one at
the centre of each code and one beyond each end of full scale. Before it
reached CI, a typical-corner run of the same spacing (`make demo` on a fresh
clone, three parts of six samples, commit ba15daf with the rebuilt ready
logic, extracted array) read the centre of code 2 (-274.7 mV) as code 3.

**Cause.** Threshold 3 of the assembled converter sits more than 25 mV low at
tt (D10 of the design review), so code 2 is narrower than half an LSB on that
side of its centre. A slow ramp still finds it, and so do two samples a code,
but a sample at the centre alone does not, and function_typical would have
counted it missing.

**Fix.** adc_ramp keeps its 34 samples, two a code.

## ready_bench put no DONE after a rising edge at ss_cold

With the ready logic's two-input idle tree, ready_bench at ss_cold failed
its own coverage check (DONE not seen on both sides of a rising edge) in the
CI run of d415a9a, with every functional check passing.

**Cause.** The sweep aims DONE from 40 ps before to 40 ps after the rising
edge from a calibration with an idle array and an 8 ns clock. In the sweep
DONE came 40 to 50 ps ahead of its aim at the slow corners (-83 to -5 ps
from the edge at ss_cold, -79 to +7 ps at ss_hot), so at ss_cold every
DONE fell before the edge.

**Fix.** The rising-edge conversions are aimed 30 ps apart from 40 ps
before to 80 ps after the edge. ready_bench then passed with no failure at
every corner (runs rb5_tt, rb5_ss_hot, rb5_ss_cold and rb5_ff_cold). The
planted bank-gate fault, whose row had failed with the bench, is aimed at
the new row ready_failures_ss_hot, which reruns one corner. With the fault
applied to a copy, ready_bench at ss_hot counted 282 failures with the
widened sweep (run fault_ss_hot).
