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

The drawn unit adds 15 to 24 fF to each latch and drain node, so the
comparator decides and resets about a third slower, and every segment that
holds a decision grows with it. At tt searches and flashes still alternate.
At ss_hot a search now ends about 6.8 ns after its edge, just before its
deadline. The flash of the next edge then starts about 5 ns after that edge
and is forced at its own deadline, and the two conversions after it never
start, so the run loses two of every four samples. The comparator's drawn
unit and the ready logic's stage count are the two places to win this back
(pending list).
