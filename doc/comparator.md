# Comparator

The comparator is a StrongARM latch with one input stage per channel. Each
channel's fire line is that channel's clocked tail, so the channel is no longer
a select device in the stack, which is now five high (latch PMOS, latch NMOS,
drain select, input, tail). Every figure in this note is from the schematic
with the estimated wire loads that forswap_array carried before it was drawn,
except those of the drawn unit under Open items. Since the array was drawn,
the sign-off benches simulate its extracted netlist.

## Design

Each channel has the cross-paired inputs of the first cut. The signal pair
(HxP against RP) and the reference pair (HxN against RN) each have a tail of
their own on the channel's fire line, so each pair works at its own common
mode. The pair's drains (XNx, XPx) reach the shared drain nodes (XN, XP) of the
latch through drain select devices on the same fire line. While a channel is
idle, PMOS devices on its fire line hold its drains and both tails at VDD, so
the idle pair is off, cut off from the latch, and starts every firing from the
same state.

The shared drain nodes and the latch nodes are held at VDD, and each pair
shorted, by one PMOS device a node. Their gate is the OR of the two fire lines,
made locally as a NOR and an inverter. The latch nodes drive one inverter each,
sized to trip below the latch's metastable level, so an open decision reads as
both outputs low.

Charge compensation is the first cut's. Each input has a dummy of the same size
on its gate, whose source and drain (CMx) are driven by an inverter on the
channel's first tail. CMx rises as the tails fall and returns the channel charge
that the inputs take from the hold capacitors and the ladder taps.

| port | dir | description |
|---|---|---|
| CKA, CKB | in | fire lines of channels A and B, never both high, both low for reset |
| HAP, HAN, HBP, HBN | in | held samples of channels A and B |
| RP, RN | in | ladder taps t(k) and t(16-k) |
| DP, DN | out | both low in reset, DP rises when HP - HN is above RP - RN, DN when below |
| VDD, VSS | supply | |

| group | size | reason |
|---|---|---|
| inputs and dummies | 8u/1u | 8 um2 a device, long for a low threshold at the 0.425 V pair |
| tails | 8u/0.13u | decision time at ss_hot |
| drain selects | 6u/0.13u | |
| drain and tail precharge | 2.5u and 3u | drains and tails back at VDD early in the reset |
| latch NMOS, PMOS | 4u and 6u at 0.13u | regeneration at ss_hot |
| reset and equalizers | 1.5u (drain nodes), 1u (latch) | |
| compensation inverter | 12u/6u | CM follows the tails |
| output inverters | 3u NMOS, 1.5u PMOS | trip below the metastable level |

One comparator has 56 MOS. A fire line presents 97 fF at tt and 80 fF at
ss_hot, taken as the charge drawn on its rising edge divided by VDD, with DP
and DN loaded by 16 fF, in a scratch testbench of one firing of comparator 15.
The wire of a line is not included. The line is about three times the double
tail's (34 fF): the tails, drain selects, precharge devices and NOR input are
all on it. The testbenches drive each line through an inverter pair sized as
the inner and output stages of sg13g2_and2_2, plus 8 fF of wire.

## Figures

Each figure comes from `signoff sim CONFIG BENCH --corner C --out
build/signoff/RUN`, with a scratch configuration that includes the project's
limits, holds forswap_array and the three comparator testbenches, and adds
sigma rows for the channel B offsets. The run folder is named in each row.

| figure | tt | ss_hot | ss_cold | ff_cold | target | run |
|---|---|---|---|---|---|---|
| tdec_ns | 0.550 | 0.899 | 0.963 | 0.358 | 0.8 at ss_hot | cmp2_tdec_C |
| tstep14_ns | 0.663 | 1.046 | 1.054 | 0.441 | 0.5 at tt, 0.75 at ss_hot | cmp2_tdec_C |
| treset_ns | 0.239 | 0.389 | 0.399 | 0.153 | | cmp2_tdec_C |
| energy_pj | 0.970 | 0.785 | 0.738 | 1.187 | 0.3 | cmp2_tdec_C |
| kick_shift_mv | -14 | 3.25 | not run | not run | 5 | cmp2_kick_C |
| kick_cm_mv | 0.014 | 0.88 | not run | not run | | cmp2_kick_C |
| offset sigma, comparator 15, A | 7.0 | 8.3 | 8.1 | 6.2 | 5 | cmp2_offset_C |
| offset sigma, comparator 1, A | 9.6 | 11.3 | 11.3 | 8.6 | 5 | cmp2_offset_C |
| offset sigma, comparator 8, A | 2.4 | 3.1 | 2.6 | 2.3 | 5 | cmp2_offset_C |
| offset sigma, comparator 15, B | 5.3 | 8.0 | 8.7 | 3.8 | 5 | cmp2_offset_C |
| offset sigma, comparator 1, B | 5.6 | 7.0 | 6.9 | 5.0 | 5 | cmp2_offset_C |
| offset sigma, comparator 8, B | 4.6 | 5.6 | 5.3 | 3.6 | 5 | cmp2_offset_C |

The offset rows are over 10 mismatch samples (`--samples 10`), not 30. The tt,
ss_hot and ff_cold rows were taken with the bench's 2 ns firing and the ss_cold
row with a 2.4 ns firing in a scratch copy of the bench (Offset testbench,
below). The mean offsets at ss_hot
were -8.8 and -6.2 mV at comparator 15 (channels A and B) and +7.7 and +15.8 mV
at comparator 1, so both outer thresholds move inward when slow and hot. At
ff_cold they move outward: +21.4 and +9.1 mV at comparator 15, -5.1 and -14.6
mV at comparator 1. At tt comparator 15 on channel A sat at +8.0 mV on average,
beside comparator 1 on channel B on the same taps, and the other five within
1.6 mV. The decision time meets the sign-off limit (1.2 ns) but not the 0.8 ns
target, the step misses at both corners, and the offset, the flash shift at tt
and the energy miss.

## Candidates

We tried the sizes below behind the same ports. The rows from "NOR with 3u
NMOS" to "inputs and dummies" keep the 1u drain precharge of the row above the
chosen design and change only what their row names. The weaker tails were
tried on the chosen design. The decision times are from cmp_tdec at
ss_hot, in the run folder named.

| candidate | tdec_ns | tstep14_ns | run |
|---|---|---|---|
| double tail, one first stage a channel, one latch | 0.691 | 0.767 | cmp_tdec_ss_hot |
| 1u drain and tail precharge, 6u/4u compensation inverter | 0.857 | 0.969 | cmp2_a0_cmp_tdec_ss_hot |
| 1u drain precharge | 0.890 | 1.023 | cmp2_b1_cmp_tdec_ss_hot |
| chosen | 0.899 | 1.046 | cmp2_tdec_ss_hot |
| NOR with 3u NMOS, no equalizer on the drain nodes | 0.891 | 1.031 | cmp2_b3_cmp_tdec_ss_hot |
| output inverters of 1.5u and 1u | 0.888 | 1.028 | cmp2_b4_cmp_tdec_ss_hot |
| latch of 6u and 8u | 0.913 | 1.049 | cmp2_b5_cmp_tdec_ss_hot |
| tails 5u, drain selects 4u, tail precharge 1.5u | 0.906 | 1.002 | cmp2_b6_cmp_tdec_ss_hot |
| latch at 0.25u | 0.974 | 1.089 | cmp2_d1_cmp_tdec_ss_hot |
| inputs and dummies 10u/1.5u | 1.018 | 1.134 | cmp2_c1_cmp_tdec_ss_hot |
| tails 2u/0.2u or 3u/0.13u | no value | no value | cmp2_g1_cmp_offset_ss_hot, cmp2_g2_cmp_offset_ss_hot |

The double tail decided fastest but had an offset sigma of 16 to 28 mV over 10
samples at tt and ss_hot, and a flash moved its threshold by 21 to 25 mV. Its
first stage gives little gain before the latch fires. The per-channel
StrongARM was chosen on offset, the first figure in order of priority. The
first sizes left the ladder taps disturbed into the next firing (Comparator and
ladder, "Per-channel StrongARM: taps still disturbed at the next firing"). The weaker tails brought comparator 1's largest
offsets down, but cmp_offset read more than two decisions open within 1.3 ns at
ss_hot in every sample, so no figure was kept.

## Open items

- Offset. Comparators 1 and 15 are above target on both channels, comparator 1
  on channel A the worst (9.6 mV at tt, 11.3 mV at ss_hot). With 8u tails, both
  tail nodes fall to near 0 V and the 0.775 V pair carries far more current
  than the 0.425 V pair, so the latch's and the strong pair's mismatch is
  referred to the input through the weak pair's small gain. Larger or longer
  inputs and a longer latch did not help enough and cost 80 to 130 ps. The next
  step is a tail that saturates between the two pairs' currents, so that it
  clips the 0.775 V pair and leaves the 0.425 V pair alone, with the decision
  time watched at ss_hot.

  The common-mode rows measure the imbalance. A held common mode 20 mV off
  moves a threshold by 2 x 20 mV x (gm1 - gm2)/(gm1 + gm2), where gm1 is the
  pair at the higher tap. At ss_cold comparator 15 moved by 12.0 to 21.6 mV
  and comparator 1 by 13.6 to 34.4 mV on the two channels (run
  lead_off_base, cmp_offset at vcm 0.58 and 0.62 V, no mismatch), so
  the strong pair has 1.9 to 13 times the weak pair's gm. The imbalance alone would raise the offset from 1.4 to at most 2
  times a pair's own, which comparator 8's 2.4 mV puts near 3.4 mV, so most
  of the 7 to 10 mV comes from the short integration that the strong pair's
  current sets. An input stage whose gm does not follow the tap voltage
  (complementary pairs, or a current-limited tail) is needed. With the
  present pairs the offset rows stay open after three attempts: the first
  cut's StrongARM, the double tail and this one.
- Layout. On the extracted array (Layout, Results) comparator 15's
  decision at 5 mV takes 0.730 ns at tt and 1.199 ns at ss_hot, and the
  14 mV step 0.885 and 1.390 ns: the drawn unit adds 15 to 24 fF to each
  latch and drain node. Without mismatch, the thresholds move by 1.6 to
  6.4 mV against the schematic, and comparator 1 on channel B by 14.4 mV,
  which is not traced.
- Decision and step time. The shared nodes are released through the NOR and
  its inverter 0.1 to 0.2 ns after the tails fall at ss_hot, and the 97 fF line
  gives the fire line a slow edge through the and2_2-sized driver. A stronger
  line driver in forswap_ready would shorten both.
- A line's first firing after a long idle trips apart from the firings that
  follow it: in the first version of the offset search it read low at the ideal
  threshold in every phase. In a search a comparator fires once a conversion at
  most, so the size of this effect against idle time must be measured.
- Kickback and energy. The flash moves threshold 15 by 14 mV at tt (3.25 mV at
  ss_hot), and a firing costs 0.79 to 1.19 pJ (Comparator and ladder,
  "Per-channel StrongARM: kickback and energy").

## Offset testbench

cmp_offset searches six comparator and channel pairs in three phases, one
comparator on each channel side by side: 15 on A with 1 on B, 1 on A with 8 on
B, then 8 on A with 15 on B. In each phase one channel's held sample sits at a
threshold while the other's is searched, so the idle channel holds a full-scale
sample in four of the six searches and a near-zero one in the other two.
Comparators 15 and 1 use the same two taps, so in the first phase each takes
the other's kickback, as in a flash. Each phase starts with one unread firing,
then six bisection steps over +-51.2 mV (1.6 mV). A firing lasts 3 ns, of
which 2.1 ns are fired and the read comes 0.1 ns before the fire line falls.
The first bench fired for 1.3 ns in 2 ns, and at ss_cold every sample had
more than two reads still open and printed no figure. A 2.4 ns cycle (1.7 ns
fired) was enough for the schematic, but on the extracted array 8 of the 30
samples at ss_cold failed the same way again, because the drawn comparator
decides about a third slower. A trip at the edge
of the range, or more than two decisions still open at their read in one
search, fails the run and prints no figure. The channel A rows keep their names
(offset_mv, offset1_mv, offset8_mv), and channel B prints offsetb_mv,
offsetb1_mv and offsetb8_mv. With the 2 ns firing a sample cost 59 s of CPU at
tt, 54 s at ss_hot and 67 s at ff_cold, and with the 2.4 ns firing of the
scratch copy 67 s at ss_cold (user time of the whole run over its samples, with other runs on the
machine), above the aim of about 45 s. Six steps are the fewest that keep the
range and a resolution well below the target sigma.

The bench runs as a command (`python3 -m forswap.units offset`) on comparators
1, 8 and 15 cut out of the extracted array. forswap.units keeps every device
and capacitor of those three units, the ladder, the held inputs and the
floating metal, and leaves out the twelve units that never fire. A coupling
capacitor from a kept net to a left-out unit's net becomes a capacitor to
ground, because a unit that never fires sits in reset with its nodes held to
a rail. The left-out units' ports get 1 Gohm to ground, and the 182 dummies
whose terminals all sit on one net are dropped, since they carry nothing. The
deck is benches/cmp_offset.sp unchanged, on 281 transistors instead of 1555.
What is lost is the gate load of the left-out units' input pairs and
compensation devices on the held inputs and the taps (twelve units, about 30
devices of 4 um by 1 um each), against the bench's 3 pF hold capacitors.
Without mismatch at tt the cut array gave the whole array's offsets on five
of the six comparators and 8B 1.6 mV apart, one bisection step (-4.0 against
-5.6 mV; runs s3 off_carved_tt and off_full_tt). A sample took 12 to 18 s of
wall time against 76 to 110 s for the whole array, alone on the machine. The
mismatch draws follow the netlist, so the cut array's sample n is not the
whole array's sample n: the sigma over 30 samples is a fresh draw of the same
statistics.

The bench also prints shift15_mv and shift1_mv, the magnitudes of the
threshold errors of comparators 15 and 1, for the common-mode rows.

## Flash against search threshold

cmp_kick's shift of threshold 15 in a flash (-21.4 mV at tt on the extracted
array, CI run of c14dccb) is the kickback of the other fourteen comparators
onto the held inputs. We traced it at tt without mismatch with changed copies
of the bench's netlist (runs in build/s3/kick, ngspice on the bench's deck):

| change | shift (mV) | common-mode step (mV) |
|---|---|---|
| none | -21.4 | 6.49 |
| reltol 1e-4, or a 10 ps largest step | -21.8, -21.6 | 6.44, 6.51 |
| only unit 15 kept, the others cut out (forswap.units) | -0.1 | 0.71 |
| units 14 and 15 kept | -2.8 | 1.33 |
| units 7 to 15 kept | -20.3 | 4.34 |
| units 1 to 8 and 15 kept | -11.0 | 4.72 |
| 100 pF on every tap | -23.9 | 6.49 |
| every coupling between two units moved to ground | -20.4 | 6.47 |
| every coupling to the floating metal moved to ground | -21.4 | 6.49 |
| 100 pF on the held inputs, hold switches 0.25 ohm | +2.6 | 0.34 |
| the same with 100 pF on every tap, reference and enable | -1.1 | 0.33 |

So the taps, the floating metal and the coupling between units play no part,
and the shift grows with the number of comparators that fire beside 15,
most from those nearest in threshold. Their input pairs kick the held inputs
while the hold capacitors float, and at threshold 15 every other comparator
has decided the same way, so the kick is differential. The fix belongs in the
comparator's input stage or its compensation devices, which must return the
charge that the input pairs take from HAP and HAN in the same time, or in a
larger hold capacitance. A first try with 100 pF on the held inputs kept the
bench's 25 ohm hold switches, which cannot settle 100 pF in their 1.3 ns of
tracking, and gave -28 mV and -44 mV: those runs measured the switch, not the
kick, and are not in the table.
