# Track-and-hold

All from standalone schematic runs of th_pedestal and scratch step decks.

## Half-size dummies raised the pedestal

With 12 um switches at tt, a three-level bench gave 0.94 mV of
signal-dependent pedestal without dummies, 2.46 mV with dummies on the
track and hold phases, 2.51 mV with dummies switched after the main
switches, and 2.25 mV (6.7 mV of common mode) with a PMOS dummy only.
**Cause.** The bootstrapped NMOS injects almost signal-independent charge,
while a dummy driven at logic levels adds charge that depends on the
signal. **Fix.** No dummies. The architecture called for them, so this is a
departure from the architecture.

## Switch resistance 97 ohm at ss_cold

**Fix.** 24 um switches, a larger bootstrap capacitor and stronger drivers:
40 ohm at ss_cold.

## The boost started badly

The top plate drained through the discharge path, and the floating bottom
plate was driven to -0.44 V when it was released before the boosted gate
rose. **Fix.** The bottom plates are released two stages after HOLD, which
also keeps the input from being shorted to ground at the sampling edge.

## Settling at 320 MS/s

With 18 um switches a full-scale step left 10 mV at ss_cold, because about
0.3 ns went in the gate chain and the turn-on of the boost. **Fix.** 24 um
switches and faster NOR and HOLD drivers, at the cost of a larger pedestal
at ss_cold (1.48 to 1.90 mV).

## The flash kick moved the held sample at the slow corners

A full-scale 117.19 MHz sine at 250 MS/s read codes 2 LSB off near its peaks
at ss_cold and lost 4 of 25 samples (run sine2_ss_cold, extracted array,
3 pF hold capacitors). The codes erred toward mid-scale. The kick of the
comparators that decide first moved the floating held sample by 40 to 60 mV
while those nearest the input still decided.

**Fix.** The hold capacitors are 63 x 63 um (about 6 pF) a side a channel.
The switches are 48u on both types, and the NOR and HOLD drivers and the
gate discharge devices are twice their former width, so the switch stays at
29 ohm at ss_cold against 40 ohm before. The boost capacitors stay at about
1 pF. Doubling them as well pulled the input down through the source's
25 ohm at the sampling edge, 17 to 19 mV against 9 to 10 mV, and the
differential pedestal rose to 3.28 to 3.47 mV against its 3 mV limit (runs
thb1v1_C). With the 1 pF boost capacitors the boosted gate drive falls from
0.97 to 0.90 V at ss_cold.

| figure | before | after | runs |
|---|---|---|---|
| differential pedestal, tt / ss_cold (mV) | 1.37 / 1.68 | 1.92 / 2.17 | thb0_C, thb1_C |
| common-mode pedestal, tt / ss_cold (mV) | 4.19 / 3.26 | 3.72 / 3.14 | thb0_C, thb1_C |
| track-and-hold power at tt (mW) | 0.189 | 0.296 | thb0_tt, thb1_tt |
| adc_sine at ss_cold: largest error, lost samples | 2 LSB, 4 | 1 LSB, 0 | sine2_ss_cold, sineb1_ss_cold |
| adc_sine at ss_hot | 1 LSB, 0 | 1 LSB, 0 | sine2_ss_hot, sineb1_ss_hot |
| adc_sine at tt, ff_cold | 1 LSB, 0 (first 17 samples) | 1 LSB, 0 | sine0_C, sine7_C |

The held sample still moves. In 16-cycle runs of the same sine at ss_cold
that save the hold nodes (runs held0_ss_cold with 3 pF, held7_ss_cold with
6 pF), a held sample above 300 mV moved toward mid-scale by up to 31 mV
with 3 pF and 19 mV with 6 pF between 0.5 and 2 ns after its edge, and by
up to 33 and 51 mV by 3 ns after its edge. Most peak samples still read 1 LSB toward
mid-scale, and cmp_kick's flash shift hardly moved (Comparator failures,
"Flash kick from the tails' turn-on"), so the margin is thin. Each input now drives about 7 pF while
tracking, and at 320 MS/s the tracking window is about four time constants.
