# Comparator

The comparator is a double-tail design with one first stage per channel and a
single latch stage. Each channel has its own fire line, so the channel no longer
sits in the clocked stack. Every figure in this note is from the schematic
(nothing is drawn yet), with the estimated wire loads of forswap_array.

## Design

Each channel's first stage holds the cross-paired inputs of the first cut. The
signal pair (HxP against RP) and the reference pair (HxN against RN) each have a
tail of their own on the channel's fire line, so each pair works at its own
common mode. While a channel is idle its two first-stage outputs (FxP, FxN) are
held at VDD by PMOS precharge devices on the same fire line.

The latch stage is a pair of cross-coupled inverters under a PMOS tail. Each
latch node is held low by two NMOS devices in series, one gated by each
channel's first-stage output. The idle channel's device sits at VDD and acts as
a closed switch, so the idle pair cannot reach the latch. The latch tail and the
latch clear devices are driven by a NOR of the two fire lines. Two inverters
follow each latch node. The first trips above the latch's metastable level, so
an open decision reads as both outputs low.

Charge compensation is kept. Each input has a dummy of the same size on its gate,
whose source and drain are driven from the channel's fire line through a local
two-inverter buffer.

| port | dir | description |
|---|---|---|
| CKA, CKB | in | fire lines of channels A and B, never both high, both low for reset |
| HAP, HAN, HBP, HBN | in | held samples of channels A and B |
| RP, RN | in | ladder taps t(k) and t(16-k) |
| DP, DN | out | both low in reset, DP rises when HP - HN is above RP - RN, DN when below |
| VDD, VSS | supply | |

One comparator has 55 MOS. A fire line presents 34 fF at tt and 32 fF at ss_hot,
taken as the charge drawn on its rising edge divided by VDD, with DP and DN
loaded by 16 fF. The wire of a line is not included. The testbenches drive each
line through an inverter pair sized as the inner and output stages of
sg13g2_and2_2, plus 8 fF of wire.

## Candidates

We built two candidates behind the same ports. The StrongARM keeps the first
cut's latch with both channels' input pairs on one pair of drain nodes and a
tail per pair on each fire line. Its reset devices need both fire lines low, so
they are driven from an OR of the two lines. The double-tail comparator is the
design above.

| figure | double tail | StrongARM | run, corner |
|---|---|---|---|
| tdec_ns, 5 mV, slower polarity | 0.414 | 0.642 | cmp_tdec, tt |
| tdec_ns | 0.691 | no value | cmp_tdec, ss_hot |
| tstep14_ns | 0.478 | 0.674 | cmp_tdec, tt |
| tstep14_ns | 0.767 | no value | cmp_tdec, ss_hot |
| treset_ns | 0.226 | 0.496 | cmp_tdec, tt |
| energy_pj | 0.693 | 0.785 | cmp_tdec, tt |
| offset_mv, three samples | -34, -24, -40 | +34, +34, +47 | cmp_offset, tt |
| offset8_mv, three samples | -24, -12, +32 | -23, -34, -34 | cmp_offset, tt |
| MOS a comparator | 55 | 46 | |

The StrongARM gave no value at ss_hot because its outputs had not cleared within
the bench's 0.9 ns reset window. Its offsets have one sign a comparator and
depend on what the idle channel holds: comparator 15 (idle channel near balance)
sat at +34 to +47 mV and comparator 8 on channel B (idle channel at +0.35 V) at
-23 to -34 mV in all three samples. The idle pair's floating tail nodes discharge
into the shared drain nodes once those fall below a threshold, late in the
evaluation. We chose the double tail, which
isolates the idle channel by construction and is 0.2 ns faster at tt.

## Figures of the double tail

Each figure comes from `signoff sim build/cmp/scratch.toml BENCH --corner C`,
with a scratch configuration holding the project's cells and the three
comparator benches.

| figure | tt | ss_hot | ss_cold | ff_cold | target |
|---|---|---|---|---|---|
| tdec_ns | 0.414 | 0.691 | 0.842 | 0.266 | 0.8 at ss_hot |
| tstep14_ns | 0.478 | 0.767 | 0.851 | 0.318 | 0.5 at tt, 0.75 at ss_hot |
| treset_ns | 0.226 | 0.363 | 0.361 | 0.148 | |
| energy_pj | 0.693 | 0.553 | 0.505 | 0.843 | 0.3 |
| kick_shift_mv | 24.75 | 20.75 | not run | not run | 5 |
| kick_cm_mv | 11.4 | 9.1 | not run | not run | |
| offset sigma, comparator 15 (mV) | 15.8 | 18.5 | not run | not run | 5 |
| offset sigma, comparator 1 (mV) | 23.3 | 27.9 | not run | not run | 5 |
| offset sigma, comparator 8 (mV) | 16.9 | 18.7 | not run | not run | 5 |

The offset rows are over 10 mismatch samples (`--samples 10`), not 30. The
decision and step times meet their targets except the step at ss_hot, which is
17 ps over. The offset, the kickback and the energy miss by far and are open.

## Open items

- Offset. With no mismatch, comparators 15 and 1 trip 14.8 mV inside their
  ideal thresholds at tt. The strong input devices of the 0.775 V pairs take
  their channel charge from taps t15 and t1 as the tails switch on, and the
  dummies, two gates behind the fire line, return it after the first stage has
  decided. The random part is 16 to 28 mV. A width step of 20% on one device
  at tt moved the trip by more than 24 mV for a latch PMOS, by 2.7 mV for a
  latch clear device, 4.9 mV for a first-stage precharge device and 0.6 mV for
  a latch NMOS. Longer latch and stacked devices (0.3 to 0.5 um), a weaker
  latch tail and a current-limited first-stage tail each left the random part
  above 10 mV at tt (5 or 6 samples), and the limited tail slowed tdec to
  1.08 ns at ss_hot. Output inverters at 0.5 um length left sample 1 where it
  was. The same samples gave nearly the same offsets in every variant, so the
  next step is a per-device sensitivity of every group, starting with the
  first-stage devices.
- Kickback. The flash moves comparator 15's threshold by 21 to 25 mV for the
  same reason: each of the fifteen strong devices on HAP takes its charge at
  the start of the evaluation and the dummies return it late. The threshold
  moved 43 mV with no dummies, 26 mV with dummies on the held inputs only, and
  24 mV with a stronger buffer. Driving the dummies from the fire line directly
  put more than 200 fF on the line and the transient did not converge.
- Energy. At ss_hot, 0.55 pJ a firing with its firing gate. At tt, with 5 um
  inputs, the dummy buffer drew 33% of the charge, the first-stage precharge
  28%, the firing gate 14% and the latch tail 14%.

## Offset testbench

cmp_offset searches comparator 15 on channel A and comparator 8 on channel B
side by side, then comparator 1 on channel A, each by ten bisection steps over
+-51.2 mV (0.1 mV). A warm-up firing of the three lines comes first. A firing
lasts 2 ns (1.3 ns fired), which leaves room for a 0.1 mV decision at ss_hot.
A trip at the edge of the range, or more than two decisions still open at
their read in one search, fails the run and prints no figure. A sample cost
44 s of CPU at tt and 41 s at ss_hot, against about 60 s for the first cut's
bench, so the aim of 15 s is not met. A search on decision times, fitted to
t = a - tau ln|x - trip|, took 4 to 7 firings a comparator and 22 s a sample,
but its three-point fit had two roots in some samples and disagreed with the
bisection by 0.6 mV or more, so it was not kept.
