# Comparator

The comparator is a StrongARM latch per channel behind cross-paired NMOS input
pairs, with the two channels' latch nodes merged in the output stage. Its
input stage is sized by position: at comparators 1 and 15 one pair sits at
0.425 V and the other at 0.775 V, so the pair at the low tap (the weak pair)
is made wider and the pair at the high tap (the strong pair) has its current
limited to about the weak pair's. The unit is drawn (Layout), and every
sign-off bench simulates the extracted array. Each figure in this note names
its run folder and says whether it is extracted or from the schematic, which
carries 8 fF of estimated wire on each latch and drain node (`make
build/wire/forswap_array.spice`).

## Design

Each channel has the cross-paired inputs of the first cut. The signal pair
(HxP against RP) and the reference pair (HxN against RN) each have a tail
switch on the channel's fire line, so each pair works at its own common mode.
Both pairs' drains (XNx, XPx) are the sources of that channel's own latch, so
the stack is four high (latch PMOS, latch NMOS, input, tail) and there is no
drain select. The idle channel's latch sits in reset and never touches the
firing one.

The second pair of every unit is its weak pair. Comparators 9 to 15 have their
low tap on RN, and comparators 1 to 7 are instanced with their held inputs,
taps and outputs swapped, so one unit serves both halves of the array. The
strong pair's tail (MTx1) is a switch sized by position whose on-resistance
limits the strong pair's current. For a differential pair the tail sets only
the common-mode current, so the limit raises the strong pair's gm/I without
cutting its differential gain, and the integration lasts until the weak pair
has added its signal.

While a channel is idle, PMOS devices on its own fire line hold its drain and
latch nodes at VDD, and one PMOS a pair of nodes equalizes them. There is no
NOR of the fire lines in the release path. The tails are not precharged. They
float up to about a threshold below the lower gate during the reset.

DP is the NAND of the two channels' LN nodes, DN the NAND of their LP nodes,
and VALID the NAND of all four latch nodes, so the ready logic reads one line
a comparator. While a channel fires, its tails keep drawing current through
the latch, so a metastable latch sits at 0.48 to 0.58 V, close to the
threshold of a 0.13u NMOS at the slow corners. The NANDs therefore use 4u/0.2u
NMOS, whose threshold is lower, against 1u PMOS (0.3u for VALID), and read low
at the metastable level at every corner.

The firing charge is returned by a dummy on every input, an NMOS with its gate
on the input and its source and drain on a node (CNx or CPx) that a small
inverter drives from the input's own drain. When the drain falls and the
input's channel forms, the dummy's channel collapses and gives its charge back
to the same gate. The regeneration kick is tracked in the same way, since each
dummy follows its own input's drain. The dummies are as large as the strong
inputs and three quarters of the weak inputs, because full-size dummies on the
weak side returned too much charge and moved the means of comparators 1 and 15
outward by 4 to 5 mV (dev runs o_A_ss_hot and o_B_ss_hot in build/dev).

| port | dir | description |
|---|---|---|
| CKA, CKB | in | fire lines of channels A and B, never both high, both low for reset |
| HAP, HAN, HBP, HBN | in | held samples of channels A and B |
| RP, RN | in | ladder taps t(k) and t(16-k) (swapped for comparators 1 to 7) |
| DP, DN | out | both low in reset, DP rises when HP - HN is above RP - RN, DN when below |
| VALID | out | high once either channel has decided, low in reset and while metastable |
| VDD, VSS | supply | |

Sizes by position are subcircuit parameters, set in forswap_array for three
groups that a row-based layout script can draw from one template: comparator
8, comparators 5 to 7 and 9 to 11, and the outer eight. Three groups were
chosen over a variant for every comparator because the gm ratio only needs
help at the outer taps, and every group boundary adds two comparators to the
offset checks.

| group | weak pair | strong pair | strong tail | weak tail | dummies, weak and strong |
|---|---|---|---|---|---|
| 1 to 4, 12 to 15 | 32u/0.5u, 4 fingers | 8u/0.5u | 5u/0.13u | 8u/0.13u | 24u and 8u |
| 5 to 7, 9 to 11 | 16u/1u, 4 fingers | 8u/1u | 6u/0.13u | 8u/0.13u | 12u and 8u |
| 8 | 16u/1u, 4 fingers | 16u/1u | 4u/0.13u | 4u/0.13u | 16u and 16u |

| device | size | reason |
|---|---|---|
| latch NMOS | 8u/0.2u, two 4 um fingers | the latch's share of the offset, which dominated at ff, 1.08 V and 85 C |
| latch PMOS | 4u/0.2u | regeneration at ss_hot, 0.2u for the latch's share of the offset |
| drain and latch reset | 3u and 2u | drains and latch back at VDD within the reset at ss_hot |
| equalizers | 1u | no decision carried into the next firing |
| dummy drivers | 2u PMOS, 1u NMOS | the dummies follow the drain within the integration |
| DP, DN NAND | 1u PMOS, 4u/0.2u NMOS | read low at the metastable level |
| VALID NAND | 0.3u PMOS, 4u/0.2u NMOS | the same |

One comparator has 64 MOS against the previous unit's 56. The dummy drivers,
the second latch and the VALID gate outweigh the drain selects, precharge
devices and NOR that were removed.

## Input stage by position

The specification's offset is out of reach while both tails of an outer
comparator are switched hard on. The strong pair then carries about ten times
the weak pair's current at a gm/I of about 4 per volt, ends the integration
early, and refers the latch's mismatch to the input through little gain. We
kept NMOS pairs, widened the weak pair by position, and compared two ways of
holding the strong pair's current to about the weak pair's.

1. A small tail switch on the strong pair, sized by position, whose
   on-resistance limits the current (MTx1 5u/0.13u at the outer comparators,
   6u/0.13u at 5 to 7 and 9 to 11).
2. A current source on the strong pair (12u/0.5u), biased from one bias cell
   for the array (an rppd of 0.5u by 60u from VDD into a diode-connected
   1u/0.5u NMOS, switched off by an NMOS on EN, with 2 pF of MOS decoupling).
   Each channel's strong tail gate is driven between ground and the bias by
   four small devices on its fire line (an inverter, an NMOS pass from the
   bias and an NMOS pull-down), so the stack does not grow. The cell draws
   about 20 uA. Its diode mirrors the tail, not the weak pair at the low tap,
   so the tail current follows the supply and the resistor over the corners
   rather than the weak pair's current.

Both candidates had the rest of the unit described above, with the earlier
output stage (2u PMOS and 3u/0.13u NMOS in the DP and DN NANDs, 0.5u PMOS and
2u/0.13u NMOS in the VALID NAND) and latch PMOS of 4u/0.2u. The figures below
are schematic, with 8 fF on each latch and drain node, from `signoff sim` on a
scratch configuration that includes the specification's limits and adds the
channel B and comparator 1 and 8 sigma rows, over 10 mismatch samples
(`--samples 10`) for the offsets. Each offset cell gives the sigma and the
mean. The mean is the systematic threshold error, since the draws scatter
about it.

Candidate 1, tail switch (runs c1c_tdec_C and c1c_offset_C, schematic):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tdec_ns | 0.402 | 0.641 | 0.639 | 0.269 |
| tstep14_ns | 0.471 | 0.725 | 0.704 | 0.324 |
| treset_ns | 0.188 | 0.304 | 0.284 | 0.123 |
| energy_pj | 0.71 | 0.57 | 0.52 | 0.86 |
| offset sigma, mean (mV), 15 A | 4.1, +5.9 | 4.3, +5.3 | 4.2, -6.9 | 3.7, +4.6 |
| offset sigma, mean (mV), 1 A | 5.0, -1.0 | 5.2, +0.2 | 4.8, +6.4 | 4.6, -0.6 |
| offset sigma, mean (mV), 8 A | 3.8, +0.3 | 4.3, +0.2 | 3.5, +0.2 | 3.5, +0.2 |
| offset sigma, mean (mV), 15 B | 2.4, -0.6 | 2.7, -1.8 | 2.9, -6.9 | 2.4, -0.5 |
| offset sigma, mean (mV), 1 B | 5.1, -6.9 | 5.7, -6.6 | 4.9, +6.2 | 4.7, -5.4 |
| offset sigma, mean (mV), 8 B | 3.4, -0.6 | 4.6, -1.1 | 3.2, -0.5 | 3.5, -0.5 |

Candidate 2, current source (runs c2c_tdec_C and c2c_offset_C, schematic):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tdec_ns | 0.535 | 0.822 | 0.992 | 0.374 |
| tstep14_ns | 0.608 | 0.912 | 1.082 | 0.428 |
| treset_ns | 0.191 | 0.310 | 0.286 | 0.124 |
| energy_pj | 0.80 | 0.64 | 0.57 | 0.99 |
| offset sigma, mean (mV), 15 A | 2.9, +34.7 | 2.8, +36.6 | 2.6, +18.9 | 2.5, +31.7 |
| offset sigma, mean (mV), 1 A | 3.3, -15.8 | 3.4, -15.2 | 2.5, -6.4 | 2.8, -14.1 |
| offset sigma, mean (mV), 8 A | 4.9, +34.2 | 6.4, +27.5 | 5.2, +35.2 | 4.2, +26.6 |
| offset sigma, mean (mV), 15 B | 3.4, +14.6 | 3.3, +14.7 | 3.3, +5.8 | 3.1, +13.1 |
| offset sigma, mean (mV), 1 B | 3.8, -35.2 | 4.9, -37.1 | 3.6, -18.9 | 3.7, -32.0 |
| offset sigma, mean (mV), 8 B | 4.8, +34.7 | 6.0, +27.4 | 5.8, +33.9 | 4.1, +27.4 |

We chose candidate 1. It decides at 5 mV in 0.64 ns at ss_hot and ss_cold
against 0.82 and 0.99 ns, its thresholds stay within 7 mV of ideal at every
corner against +15 to +37 mV for candidate 2 at comparators 1 and 15, and it
needs no bias cell, no static current and no gate drivers. Candidate 2's
strong tail node floats up to about 0.5 V between firings, and its limited
current needs most of the integration to pull it down, so the strong pair
starts late and the weak pair alone sets the start of the decision. That is
also why its outer sigmas are lower (2.5 to 4.9 mV), but in the first 0.1 ns
of a firing its strong pair carries less than 1 uA against more than 50 uA in
the weak pair, far outside the 1.5 ratio of the gm. Its comparator 8 sat 27 to
35 mV off because only the first pair's tail has the driver, which passes VDD
less a threshold there (VB is tied to VDD at comparator 8), while the second
tail sees the full fire line. A variant without the driver at comparator 8
would remove that, but not the late start.

In candidate 1 the strong pair carries 0.71 to 0.96 times the weak pair's gm
at comparator 15, 0.1 ns into a firing, at the four corners (dev probes pc1_C,
schematic), so the two stay within 1.5 times of each other. The middle group
(comparators 5 to 7 and 9 to 11) was not probed.

### The chosen unit

After the comparison the output stage was changed, because the DC point of a
latch held metastable with its tails on (LN and LP tied, inputs at their taps)
read DP, DN and VALID high at every corner. The latch sits at 0.48 to 0.58 V
there, where the 0.13u NMOS of the NANDs hardly conduct. With 4u/0.2u NMOS and
weaker PMOS the same DC point reads DP and DN at 0.02 to 0.06 V and VALID at
0.02 to 0.07 V (dev run build/dev/meta2, one deck a corner, schematic). The
change costs about 0.13 ns at 5 mV at ss_hot. The chosen unit's figures, from
the netlist that `make` builds (build/wire/forswap_array.spice), are below
(runs cwg_tdec_C and cwf_offset_C, schematic). The offsets were run before the
middle group's dummies were made full size, which does not touch the units
that cmp_offset keeps.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tdec_ns | 0.496 | 0.773 | 0.757 | 0.338 |
| tstep14_ns | 0.553 | 0.843 | 0.808 | 0.383 |
| treset_ns | 0.182 | 0.296 | 0.273 | 0.118 |
| energy_pj | 0.73 | 0.59 | 0.53 | 0.89 |
| offset sigma, mean (mV), 15 A | 4.3, +5.4 | 4.4, +5.1 | 4.2, -6.7 | 3.8, +4.5 |
| offset sigma, mean (mV), 1 A | 5.2, -0.6 | 5.5, +1.1 | 4.9, +6.6 | 4.7, -0.0 |
| offset sigma, mean (mV), 8 A | 3.8, -0.0 | 4.5, -0.3 | 3.5, +0.2 | 3.5, +0.2 |
| offset sigma, mean (mV), 15 B | 2.6, -1.1 | 2.7, -2.7 | 3.0, -7.4 | 2.4, -1.3 |
| offset sigma, mean (mV), 1 B | 5.1, -6.9 | 5.7, -6.6 | 4.9, +6.2 | 4.7, -5.4 |
| offset sigma, mean (mV), 8 B | 3.8, -1.3 | 4.4, -2.1 | 3.5, -1.0 | 3.4, -0.6 |

The charge of a firing is returned. In cmp_kick a flash of all fifteen
comparators moves the held common mode by 0.4 mV at tt and 7.9 mV at ss_hot
(runs c1e_kick_tt and c1e_kick_ss_hot, schematic, on a scratch copy of the
array identical to the one `make` builds), against 166 mV without the dummies
(run c1b_kick_tt). With three-quarter dummies in the middle group as well the
step was 13.9 mV at ss_hot (run cwf_kick_ss_hot), so the middle group's
dummies are full size. Threshold 15 moves by 33.0 mV in a flash at tt and 33.9
mV at ss_hot against a search, against 5 mV, with or without the dummies (32.8
mV in run c1b_kick_tt), so the threshold shift comes from the kick during the
integration and not from the charge left after it (Open items).

The group boundaries were checked with copies of cmp_offset that search
comparators 12, 4 and 11 and comparators 9, 7 and 8 in the same three phases
(dev runs in build/dev, 10 samples at ss_hot, schematic):

| comparator | A: sigma, mean (mV) | B: sigma, mean (mV) | run |
|---|---|---|---|
| 12 | 4.2, +18.2 | 2.4, +2.6 | o_g12_ss_hot_1 to _10 |
| 4 | 5.0, -4.3 | 5.7, -19.8 | o_g12_ss_hot_1 to _10 |
| 11 | 5.0, +1.6 | 5.6, +0.3 | o_g12_ss_hot_1 to _10 |
| 9 | 4.0, +18.1 | 2.7, +3.0 | o_g9_ss_hot_1 to _10 |
| 7 | 4.7, -5.4 | 5.5, -20.0 | o_g9_ss_hot_1 to _10 |
| 8 | 4.5, -0.3 | 4.4, -2.1 | o_g9_ss_hot_1 to _10 |

The first phase of each copy fires two comparators on the same two taps at
once, comparators 12 and 4 and comparators 9 and 7, and those sit 18 to 20 mV
from ideal in opposite directions. Comparators 15 and 1, which share their
taps in the first phase of cmp_offset, move the same way by 5 to 7 mV. The
middle group had 0.5u inputs in the comparison and sigmas of 5.8 to 6.6 mV at
comparators 7 and 11 (dev runs o_b12_ss_hot and o_b9_ss_hot), so it was given
1u inputs.

## Extracted array

The unit as drawn (Layout) carries 14.7 to 30 fF of wire on each latch and
drain node, against the 8 fF of the schematic figures above. The figures
below are extracted, from the array with the 8u latch NMOS, three capacitors
on taps t1 and t15 and the fire lines driven as in forswap_ready. Each comes
from `signoff sim signoff/forswap.toml BENCH --out build/signoff/RUN`, with
`--corner tt,ss_hot` for cmp_tdec and cmp_kick and `--corner ss_hot` for
cmp_tdec_all. cmp_offset ran every row at its own corners and samples (run
l8_offset). The sigma is over the configuration's 30 mismatch samples at the
locked corners and over 150 at ff, 1.08 V and 85 C, and the threshold error
is the run without mismatch at a held common mode of 0.6 V. The common-mode
shift is the larger threshold error of the runs at 0.58 and 0.62 V.

| figure | tt | ss_hot | ss_cold | ff_cold | ff, 1.08 V, 85 C | limit | run |
|---|---|---|---|---|---|---|---|
| offset sigma, 15 A (mV) | 3.67 | 3.91 | 3.64 | 3.21 | 4.82 | 6 | l8_offset |
| offset sigma, 1 A (mV) | 3.52 | 4.00 | 4.01 | 3.41 | 4.91 | 6 | l8_offset |
| offset sigma, 8 A (mV) | 3.46 | 4.29 | 3.12 | 2.98 | 3.99 | 6 | l8_offset |
| offset sigma, 15 B (mV) | 4.66 | 5.09 | 5.07 | 4.38 | 5.12 | 6 | l8_offset |
| offset sigma, 1 B (mV) | 4.02 | 4.28 | 4.11 | 3.85 | 4.76 | 6 | l8_offset |
| offset sigma, 8 B (mV) | 2.99 | 3.67 | 2.85 | 2.81 | 4.19 | 6 | l8_offset |
| threshold error, 15 A (mV) | -0.8 | -7.2 | **-10.4** | 0.8 | 0.8 | -10 to 10 | l8_offset |
| threshold error, 1 A (mV) | 5.6 | **10.4** | **10.4** | 4.0 | 7.2 | -10 to 10 | l8_offset |
| threshold error, 8 A (mV) | -2.4 | -2.4 | -2.4 | -2.4 | -4.0 | -10 to 10 | l8_offset |
| threshold error, 15 B (mV) | -2.4 | -7.2 | -7.2 | 0.8 | -2.4 | -10 to 10 | l8_offset |
| threshold error, 1 B (mV) | -2.4 | 4.0 | 8.8 | -4.0 | -4.0 | -10 to 10 | l8_offset |
| threshold error, 8 B (mV) | -4.0 | -5.6 | -4.0 | -4.0 | -5.6 | -10 to 10 | l8_offset |
| common-mode shift, 15 (mV) | 4.0 | not run | 12.0 | not run | not run | 20 at tt and ss_cold | l8_offset |
| common-mode shift, 1 (mV) | 10.4 | not run | 12.0 | not run | not run | 20 at tt and ss_cold | l8_offset |
| tdec_ns, comparator 15 A, the bench's gate | 0.620 | 0.988 | not run | not run | not run | 1.2 at ss_hot | l8_tdec |
| tdec_ns, slowest unit and channel (8 B), its own gate and buf_16 | not run | 1.1607 | not run | not run | not run | 1.2 at ss_hot | l8_tall_ss_hot |
| tstep14_ns | 0.741 | 1.156 | not run | not run | not run | 0.45 at tt, 0.7 at ss_hot | l8_tdec |
| treset_ns | 0.259 | 0.426 | not run | not run | not run | 0.35 at ss_hot | l8_tdec |
| energy_pj | 0.994 | 0.811 | not run | not run | not run | 0.3 at tt | l8_tdec |
| kick_shift_mv | 34.9 | 40.3 | not run | not run | not run | 5 | l8_kick |
| kick_cm_mv | 3.9 | 16.7 | not run | not run | not run |  | l8_kick |

Every offset sigma is within its 6 mV limit at every corner, the largest
being comparator 15 on channel B (5.12 mV over 150 samples at ff, 1.08 V and
85 C). With the 4u latch comparator 1 on channel A read 6.20 mV there and
5.997 mV at ss_hot (run po_offset, Comparator failures, "Offset sigma over
6 mV at ff, 1.08 V and 85 C with the product's drive"). The mismatch draws
follow the order of the devices in the deck, so the wider latch gives every
sample a fresh draw. The slowest unit and channel, comparator 8 on channel B
fired through its own gate and buf_16, decides at 5 mV in 1.1607 ns at
ss_hot (run l8_tall_ss_hot, every unit on both channels cut out of the
extracted array), within the 1.2 ns limit, against 1.2168 ns with the 4u
latch (run tall0_ss_hot).

Without mismatch comparator 1 on channel A reads +10.4 mV at ss_hot and
ss_cold and comparator 15 on channel A -10.4 mV at ss_cold, one 1.6 mV step
past +-10 mV. The 8u latch moved every measured threshold the same way by up
to 3.2 mV at the locked corners, through the wire of the latch nodes in the
redrawn core row and not through the width (Comparator failures, same
entry). The search step misses at tt and ss_hot, the reset at ss_hot and the
energy at tt, and the flash moves threshold 15 by 35 to 40 mV against 5 mV,
with cmp_kick's hold capacitors at the track-and-hold's 6 pF. The reset is
28 ps slower than with the 4u latch (0.398 ns, run unit_tdec_ss_hot). The
drawn wire adds about 0.2 ns to the decision at 5 mV at ss_hot (0.773 ns on
the schematic, run cwg_tdec_ss_hot). The common-mode step of a flash at
ss_hot is 16.7 mV with 6 pF against 7.9 mV on the schematic with 3 pF (run
c1e_kick_ss_hot), which is not traced yet.

## Outer taps

cmp_offset searches comparator 15 on channel A beside comparator 1 on channel
B, both on taps t1 and t15, as a flash fires them. With one 18 um capacitor
(0.49 pF) on every tap, each of the two moved the other's threshold outward,
more so when hot. At tt the pair read +7.2 and -10.4 mV beside each other and
+0.8 and -4.0 mV searched alone, and at ff, 1.08 V and 85 C +15.2 and
-18.4 mV against +2.4 and -5.6 mV (Crossed corners). Their held inputs
belong to different channels, so the kick reaches the other comparator
through the two shared taps.

Ideal capacitors added to t1 and t15 in a copy of cmp_offset's deck, without
mismatch, gave these thresholds (mV) for 15 A and 1 B (ngspice runs in
/tmp/tapexp, not kept):

| added to t1 and t15 | tt | ff_cold | ss_hot | ss_cold | ff, 1.08 V, 85 C |
|---|---|---|---|---|---|
| none | 7.2, -10.4 | 8.8, -12.0 | -0.8, -0.8 | -8.8, 7.2 | 15.2, -18.4 |
| 0.5 pF | 4.0, -7.2 | 5.6, -7.2 | -4.0, 0.8 | -8.8, 7.2 | 7.2, -10.4 |
| 1 pF | 2.4, -4.0 | 2.4, -5.6 | -4.0, 2.4 | -8.8, 7.2 | 4.0, -7.2 |
| 2 pF | -0.8, -0.8 | 0.8, -2.4 | -7.2, 4.0 | -8.8, 7.2 | -0.8, -0.8 |
| 100 pF | | | | | -8.8, 8.8 |

A stiff tap takes away each comparator's own kick on its tap as well, which
moves its threshold inward, so the capacitance is a balance and not a bound.
With 1 pF every threshold of comparators 1, 8 and 15 stays within 8.8 mV at
these corners, and comparator 1 on channel A reaches 8.8 mV at ss_hot with
2 pF. We gave t1 and t15 two more 18 um capacitors each (about 0.98 pF), in a
fourth row of the ladder's capacitor grid (Layout). The drawn array's
thresholds are in the table above (runs cap_offset_C) and at the crossed
corners within 8.8 mV. The means of the mismatch samples at ss_cold are
-7.4 mV for comparator 15 and +7.4 mV for comparator 1 on channel A, against
-9.8 and +10.1 mV before. The flash shift of comparator 15 grew from 31.9 to
34.1 mV at tt and from 34.1 to 36.9 mV at ss_hot (runs cap_kick_C), because
its threshold in a search moved inward while the flash's did not. The
first good code after EN still comes 8 cycles after it at tt and 7 at
ss_cold (runs cap_wake_C), as before.

## Open items

- Step time. The 14 mV step with its firing gate takes 0.741 ns at tt and
  1.156 ns at ss_hot on the extracted array (run l8_tdec) against 0.45 and 0.7 ns, and 0.55 and 0.84 ns on the
  schematic (runs cwg_tdec_tt, cwg_tdec_ss_hot). The drawn wire on the latch
  and drain nodes makes most of the difference (Layout, Open items). The
  bench's firing gate (an and2_2 output stage) drives two tails, four reset
  devices and two equalizers. A stronger line driver in forswap_ready would
  shorten the step, and the metastable-safe output stage costs 0.13 ns of it.
- Reset. The outputs clear in 0.426 ns at ss_hot on the extracted array (run
  l8_tdec) against 0.35 ns, and in 0.296 ns on the schematic with the 4u
  latch (run cwg_tdec_ss_hot). The reset devices must charge the same wire
  and the 8u latch's drains.
- Energy. A firing with its fire line costs 0.994 pJ at tt on the extracted
  array (run l8_tdec) and 0.73 pJ on the schematic (run cwg_tdec_tt),
  against 0.3 pJ and a 0.5 pJ limit. The dummies and their drivers cost 0.22
  pJ of the schematic's figure (0.51 pJ with them cut to 0.15u, dev runs
  ct_final_tt and ct_nodummy_tt on comparator 15 alone), and the drain nodes
  of the 32u weak pair and the recharge of its tail most of the rest. A 24u
  weak pair saved 0.06 pJ and cost 25 ps at tt.
- Flash against search. A flash moves threshold 15 by 34.9 mV at tt and
  40.3 mV at ss_hot on the extracted array with 6 pF hold capacitors (run
  l8_kick) against 5 mV, and by 33 to 34 mV on the
  schematic with 3 pF (runs c1e_kick_tt, c1e_kick_ss_hot). The held common mode moves by
  16.7 mV in a flash at ss_hot on the extracted array. The charge is drawn as
  the tails turn on and returned late by the drain-driven dummies. A
  schematic variant with fire-line-driven dummies reaches 8 to 10 mV and is
  not drawn yet (Comparator failures, "Flash kick from the tails' turn-on"). The held differential after a full
  flash at +-350 mV is not measured by cmp_kick, and comparator 1 was not
  run in it.
- Systematic threshold. Without mismatch comparator 1 on channel A reads
  +10.4 mV at ss_hot and ss_cold and comparator 15 on channel A -10.4 mV at
  ss_cold against +-10 mV, and the other thresholds are within 8.8 mV (run
  l8_offset). The redrawn core row leaves LP with 0.5 to 0.6 fF more wire
  than LN, which moved every threshold by up to 3.2 mV at the locked corners
  (Comparator failures, "Offset sigma over 6 mV at ff, 1.08 V and 85 C with
  the product's drive"). The latch nodes' wire must be balanced in the drawn
  unit.
- Offset. With the 8u latch NMOS every measured sigma is within 6 mV, up to
  5.12 mV at ff, 1.08 V and 85 C over 150 samples (run l8_offset).
  On the schematic comparators 4, 7 and 11 had 4.7 to 5.7 mV at ss_hot. Only
  comparators 1, 8 and 15 were searched on the extracted array, and the
  boundary checks ran on the schematic at ss_hot only. Two comparators that
  fire together on the same taps sit up to 20 mV from ideal in opposite
  directions (Flash against search). Only t1 and t15 got more capacitance
  (Outer taps), and the pairs on the inner taps are not searched on the
  extracted array.
- Layout. The drawn unit carries 14.7 to 30 fF of wire on each latch and
  drain node against the 8 fF that the schematic figures carry, and the
  dummy drivers' nodes (CNx, CPx) and the NAND inputs carry their own.
- VALID is made in the unit but is not yet a port of forswap_array, because
  adding 15 ports changes every deck that instances the array. The ready logic
  takes it when its level budgets are reworked.
- In the converter. The 250 MS/s sine of adc_power reads codes up to 4 LSB
  off at tt with this unit, against 1 LSB with the previous one, because
  the ladder settles for tens of nanoseconds after EN with this unit's
  capacitance on its taps, and the unit decides slower in the converter
  than in cmp_tdec (Comparator
  failures, "The unit sized by position reads the near-Nyquist sine up to 4
  LSB off"; Conversion loop timing, "The loop with the unit sized by
  position"). The slow ramp errs by 1 LSB at most at every corner (CI run of
  d415a9a).

## Previous unit

The unit of project commit 7612fbf shared one latch between the channels
through drain select devices, released its reset through a NOR of the fire
lines, precharged its tails to VDD, and returned the firing charge with 8u/1u
dummies driven rail to rail from the first tail. On the extracted array its
comparator 15 decided at 5 mV in 0.730 ns at tt and 1.199 ns at ss_hot, and
took the 14 mV step in 0.885 and 1.390 ns, because the drawn unit added 15 to
24 fF to each latch and drain node (Layout, Results). Its schematic figures
and the sizes tried on it follow, as they were measured.

### Figures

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

### Candidates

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

## Offset testbench

cmp_offset searches six comparator and channel pairs in three phases, one
comparator on each channel side by side: 15 on A with 1 on B, 1 on A with 8 on
B, then 8 on A with 15 on B. In each phase one channel's held sample sits at a
threshold while the other's is searched, so the idle channel holds a full-scale
sample in four of the six searches and a near-zero one in the other two.
Comparators 15 and 1 use the same two taps, so in the first phase each takes
the other's kickback, as in a flash. Each phase starts with one unread firing,
then six bisection steps over +-51.2 mV (1.6 mV). A cycle lasts 3 ns. GO is
high for 2.1 ns of it, and the read comes 0.05 ns before GO falls, while the
fire line is still high. The first bench fired for 1.3 ns in 2 ns, and at
ss_cold every sample had more than two reads still open and printed no
figure. A 2.4 ns cycle (1.7 ns fired) was enough for the schematic, but on
the extracted array 8 of the 30 samples at ss_cold failed the same way
again, because the drawn comparator decided about a third slower. With the
product's drive every run printed its figures at every corner (run
po_offset, 279 runs). A trip at the edge
of the range, or more than two decisions still open at their read in one
search, fails the run and prints no figure. The channel A rows keep their names
(offset_mv, offset1_mv, offset8_mv), and channel B prints offsetb_mv,
offsetb1_mv and offsetb8_mv. A run costs about 23 s of CPU: 22.6 s for one
sample at ff, 1.08 V and 85 C on its own, and 6388 s of user time for the
279 runs of po_offset with the sign-off's own work, on three cores in 37
minutes with other runs on the machine. Six steps are the fewest that keep
the range and a resolution well below the target sigma.

The bench runs as a command (`python3 -m forswap.units offset`) on comparators
1, 8 and 15 cut out of the extracted array. forswap.units keeps every device
and capacitor of those three units, the ladder, the held inputs and the
floating metal, and leaves out the twelve units that never fire. A coupling
capacitor from a kept net to a left-out unit's net becomes a capacitor to
ground, because a unit that never fires sits in reset with its nodes held to
a rail. A unit's VALID net counts as the unit's own. The left-out units'
ports get 1 Gohm to ground, and the 252 dummies whose terminals all sit on one
net are dropped, since they carry nothing. The deck is benches/cmp_offset.sp
with the kit's cells included, on 378 transistors of the array instead of
its 1998, and 148 more in the fire lines and decision loads.
What is lost is the gate load of the left-out units' input pairs and
compensation devices on the held inputs and the taps (twelve units, about 30
devices of 4 um by 1 um each), against the bench's 3 pF hold capacitors.
On the previous unit's array, without mismatch at tt, the cut array gave the
whole array's offsets on five of the six comparators and 8B 1.6 mV apart, one bisection step (-4.0 against
-5.6 mV; runs s3 off_carved_tt and off_full_tt). A sample took 12 to 18 s of
wall time against 76 to 110 s for the whole array, alone on the machine. The
mismatch draws follow the netlist, so the cut array's sample n is not the
whole array's sample n: the sigma over 30 samples is a fresh draw of the same
statistics.

On the schematic the same command cuts the plain array: the unit instances
of the schematic netlist carry the unit number in their port names, so
forswap.units keeps comparators 1, 8 and 15 without a change.

The bench also prints shift15_mv and shift1_mv, the magnitudes of the
threshold errors of comparators 15 and 1, for the common-mode rows.

### Fire lines and decision loads

Each of the six fire lines is driven as forswap_ready drives it. GO, a
source gated by the phase's selection, drives an sg13g2_inv_8 onto the
line's own FIRE_N, which carries 75 fF for the other fourteen firing gates
and the wire, as in cmp_tdec_unit. Comparators 1 and 15 then fire through
the nor2_2 of a search child with its enable input on VSS, and comparator 8
through its inv_1, each into an sg13g2_buf_16 with 8 fF of wire on the line.
The fire line follows GO by 0.36 ns at ss_cold as it rises and by 0.29 ns as
it falls, and rises in 0.09 ns (10 to 90%), so the comparator has about
1.7 ns to decide before the read there (run po_edges_ss_cold, without
mismatch).

Each decision output carries the gates that it drives in forswap_adc and
8 fF of wire:

| output | gates |
|---|---|
| DP1, DN1, DP15, DN15 | the nor2_2 of the resolved line, one a21oi_1 in each bank |
| DP8 | the same, and the nor2_1 enable of comparator 12 |
| DN8 | the same, and the nor2_1 enable of comparator 4 |

A bank's gate input follows the GO of its own channel's line, so on each
output only the bank of the channel that fires that comparator is open, and
its bit stays clear. The
enables have BFL low, as in a search. The kit's cells come in through the
same kit_cells.spice as the decision-time benches.

Before, an inverter pair sized as the output stage of sg13g2_and2_2 (2.24 and
1.48 um) stood in for each firing gate, and each output carried 16 fF. On the
same 60 mismatch draws at ff, 1.08 V and 85 C, with the array placed first in
copies of both decks, the product's drive raised the six sigmas by 6 to 13%
(run po_pair_ff_hot):

| comparator | 15 A | 1 A | 8 A | 15 B | 1 B | 8 B |
|---|---|---|---|---|---|---|
| stand-in (mV) | 4.73 | 5.41 | 5.39 | 4.67 | 5.23 | 5.17 |
| product's drive (mV) | 5.12 | 5.82 | 5.71 | 5.25 | 5.89 | 5.66 |

The means moved by 0.2 to 1.2 mV, and each sample's offset by 0.7 to 1.0 mV
rms. The cause is taken to be the faster fire edge of the buf_16, which
has not been traced further.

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
