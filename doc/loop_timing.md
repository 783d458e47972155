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
