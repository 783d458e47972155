# Crossed corners

The locked corners pair slow devices with low supply and fast devices with
high supply. We also ran each block's shortest bench once, outside CI, at the
crossings that the specification's ranges allow (1.08 to 1.32 V, -40 to
85 C). The crossings were set up in a scratch configuration with the locked
corners' references, input common mode and controller delay for the process.

| name | process | VDD | temp | res, cap | crossing |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs | slow and cold at high supply |
| ff_hot_lv | ff | 1.08 V | 85 C | bcs | fast and hot at low supply |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs | slow devices, fast passives |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs | fast devices, slow passives |
| tt_wcs | tt | 1.2 V | 27 C | wcs | typical devices, slow passives |
| tt_bcs | tt | 1.2 V | 27 C | bcs | typical devices, fast passives |

Every figure is from `signoff sim` of the named bench at the named corner, on
the extracted array (capacitance only) and the schematics of the other
blocks, without mismatch unless a row says otherwise. The first runs
(build/signoff/x_BENCH_CORNER) were made at commit 0012b65, before the mend
described below. Outside the section "With the product's drive",
cmp_offset fired its comparators through an inverter pair that stood in for
forswap_ready's firing gates. The controller is logic. Its bench has no
corner and its flow is timed against the kit's slow and fast Liberty only, so
its own benches were not run at the crossings. The whole-converter runs at the
end co-simulate it.

| bench | figure | limit | ss_cold_hv | ff_hot_lv | ss_hot_bcs | ff_cold_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|
| th_pedestal | ped_diff_mv | 3 | 1.96 | 1.59 | 2.20 | 1.60 | 1.84 | 2.00 |
| | ped_cm_mv | 10 | 3.57 | 3.85 | 3.61 | 4.03 | 3.54 | 3.90 |
| | ron_ohm | | 14.4 | 22.1 | 31.3 | 12.8 | 17.7 | 18.4 |
| ready_bench | failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| | gate_margin_ns | | 0.145 | 0.147 | 0.185 | 0.111 | 0.146 | 0.146 |
| | ck_to_fire_ns | | 0.553 | 0.603 | 0.917 | 0.403 | 0.588 | 0.588 |
| | done_to_idle_ns | | 0.895 | 0.962 | 1.412 | 0.680 | 0.944 | 0.944 |
| | flash_cycle_ns | | 1.797 | 1.968 | 2.971 | 1.408 | 1.940 | 1.940 |
| cmp_tdec | tdec_ns | 1.2 at ss_hot | 0.660 | 0.625 | 0.993 | 0.417 | 0.626 | 0.627 |
| | tstep14_ns | 0.45 at tt, 0.7 at ss_hot | 0.773 | 0.738 | 1.164 | 0.503 | 0.747 | 0.747 |
| | treset_ns | 0.35 at ss_hot | 0.218 | 0.258 | 0.398 | 0.156 | 0.242 | 0.242 |
| | energy_pj | 0.3 at tt | 1.10 | 0.91 | 0.81 | 1.19 | 1.00 | 1.00 |
| cmp_kick | kick_shift_mv | 5 | 35.6 | 27.9 | 35.8 | 29.8 | 31.8 | 32.5 |
| | kick_cm_mv | | 8.0 | 3.6 | 19.7 | 5.6 | 3.4 | 3.9 |
| cmp_offset | 15 A (mV) | +-10 | -4.0 | **15.2** | -2.4 | 8.8 | 7.2 | 7.2 |
| | 1 A (mV) | +-10 | 4.0 | -2.4 | 7.2 | -0.8 | -0.8 | -0.8 |
| | 8 A (mV) | +-10 | 0.8 | 0.8 | 0.8 | 0.8 | 0.8 | 0.8 |
| | 15 B (mV) | +-10 | 0.8 | 5.6 | -4.0 | 5.6 | 4.0 | 4.0 |
| | 1 B (mV) | +-10 | 0.8 | **-18.4** | -0.8 | **-10.4** | **-10.4** | **-10.4** |
| | 8 B (mV) | +-10 | -0.8 | -2.4 | 0.8 | -2.4 | -2.4 | -2.4 |

The track-and-hold and the ready logic with its banks hold every limit at
every crossing. The ready logic has no resistor or capacitor of the kit, so
its two tt columns are the same circuit. The comparator's step, reset, energy
and flash shift miss at the crossings as they do at the locked corners, and
each of those rows is on the pending list. The decision at 5 mV stays within
1.2 ns, with ss_hot_bcs the slowest at 0.993 ns, the figure of ss_hot.

The one new miss was at ff_hot_lv, in the threshold rows above (bold).
Without mismatch, comparator 15 on channel A sat 15.2 mV above its ideal
threshold and comparator 1 on channel B 18.4 mV below its own, against the
+-10 mV that the cmp_systematic rows hold at the locked corners. With
mismatch, comparator 1 on channel B had an offset sigma of 6.56 mV over 30
samples against the specification's 6 mV (run
build/signoff/xs_cmp_offset_ff_hot_lv). The -10.4 mV of comparator 1 on
channel B at ff_cold_wcs and at tt is the miss that cmp_systematic_1b then
had at tt and ff_cold.

| offset sigma over 30 samples (mV) | 15 A | 1 A | 8 A | 15 B | 1 B | 8 B | run |
|---|---|---|---|---|---|---|---|
| ff_hot_lv | 5.23 | 5.58 | 5.46 | 5.41 | **6.56** | 4.94 | xs_cmp_offset_ff_hot_lv |
| ff, 1.32 V, 85 C, bcs | 4.45 | 4.70 | 4.00 | 4.10 | 5.53 | 3.60 | xs_cmp_offset_ff_hot_hv |
| tt, 1.2 V, 85 C, bcs | 4.45 | 4.82 | 4.19 | 4.39 | 5.62 | 3.89 | xs_cmp_offset_tt_hot |
| ss_hot_bcs | 4.79 | 5.35 | 4.65 | 4.75 | 5.74 | 5.14 | xs_cmp_offset_ss_hot_bcs |

## Outer thresholds at fast and hot

cmp_offset searches comparator 15 on channel A and comparator 1 on channel B
side by side. Both sit on taps t1 and t15, so each takes the other's kickback
as in a flash. The other four are searched beside comparator 8. Only this
pair moved, and it moved apart as the temperature rose. Searched alone, with
the other's fire line held low, each of the two stayed within 6 mV of ideal
(ngspice on copies of the bench's deck from the runs above, in
build/signoff/x_alone_CORNER).

| corner | 15 A beside 1 B | 15 A alone | 1 B beside 15 A | 1 B alone |
|---|---|---|---|---|
| ss_cold_hv | -4.0 | -4.0 | 0.8 | -0.8 |
| tt_bcs | 7.2 | 0.8 | -10.4 | -4.0 |
| ff_hot_lv | 15.2 | 2.4 | -18.4 | -5.6 |

The same drift is on the schematic. At tt with bcs passives, comparator 15 on
channel A reads -0.8, 4.0 and 8.8 mV at -40, 27 and 85 C, and comparator 1 on
channel B 0.8, -4.0 and -8.8 mV (run build/signoff/xp_tt_sch). The extracted
array read 2.4, 7.2 and 12.0 mV and -5.6, -10.4 and -15.2 mV (runs
build/signoff/xp_tt and xp_tt27). The supply hardly matters. At ff and 85 C,
1.08, 1.2 and 1.32 V gave 15.2, 16.8 and 16.8 mV for comparator 15 on channel
A (runs x_cmp_offset_ff_hot_lv and xp_ffhot).

The two comparators share only the taps and the supplies, since their held
inputs belong to different channels. So the kick reached the other
comparator through t1 and t15, each of which had one 18 um capacitor
(0.49 pF). The same pairing also made most of cmp_systematic_1b's miss at tt
and ff_cold.

## The mend

Taps t1 and t15 now carry three 18 um capacitors each (Comparator, Outer
taps, which also has the sweep of added capacitance that chose it). The
extra four sit in a fourth row of the ladder's capacitor grid within the
height of the comparator row, so the array's area did not change, and the
array's own sign-off passed with them. The case is kept in the sign-off at
ff_cold's process and passives with the supply at 1.08 V and 85 C, by
cmp_systematic_15a_ff_hot and cmp_systematic_1b_ff_hot and by the offset
sigma of all six measured comparators over 150 samples
(cmp_offset_sigma_c15_ff_hot to cmp_offset_sigma_b8_ff_hot).

Thresholds without mismatch on the drawn array with the extra capacitors
(runs build/signoff/capx_offset and capx_offset_tt):

| threshold (mV) | ss_cold_hv | ff_hot_lv | ss_hot_bcs | ff_cold_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|
| 15 A | -4.0 | 4.0 | -5.6 | 2.4 | 2.4 | 2.4 |
| 1 A | 4.0 | 2.4 | 8.8 | 2.4 | 2.4 | 2.4 |
| 8 A | 0.8 | 0.8 | 0.8 | 0.8 | 0.8 | 0.8 |
| 15 B | -0.8 | -0.8 | -5.6 | 0.8 | 0.8 | 0.8 |
| 1 B | 2.4 | -7.2 | 4.0 | -5.6 | -4.0 | -4.0 |
| 8 B | -0.8 | -2.4 | 0.8 | -2.4 | -2.4 | -2.4 |

At ff_hot_lv the offset sigmas over 30 samples are 5.24, 5.21, 5.29, 4.88,
5.68 and 5.45 mV for 15 A, 1 A, 8 A, 15 B, 1 B and 8 B (run
build/signoff/capx_sigma). The mismatch draws follow the extracted netlist,
so these are fresh draws, and 5.68 mV leaves less margin than the 13%
uncertainty of a 30-sample sigma. The flash shift of comparator 15 grew by
about 2.5 mV at tt and ss_hot, because its threshold in a search moved
inward while the flash's did not (Comparator, Outer taps).

## With the product's drive

cmp_offset now fires each line as forswap_ready does, through an inv_8, the
line's own firing gate and a buf_16, with the product's gates on every
decision output (Comparator, Offset testbench). At ff_hot_lv it was rerun
over samples 1 to 150 (run build/signoff/po_offset, extracted array):

| ff_hot_lv | 15 A | 1 A | 8 A | 15 B | 1 B | 8 B |
|---|---|---|---|---|---|---|
| offset sigma, 150 samples (mV) | 5.85 | **6.20** | 5.09 | 5.66 | 5.45 | 5.42 |
| mean of the samples (mV) | +5.9 | +2.7 | +0.1 | -1.1 | -6.0 | -3.2 |
| threshold without mismatch (mV) | 5.6 | 2.4 | 0.8 | -0.8 | -5.6 | -4.0 |

Comparator 1 on channel A missed the specification's 6 mV with 6.20 mV
(cmp_offset_sigma_c1_ff_hot). On the same 60 mismatch draws the stand-in
gate read every sigma 6 to 11% lower (run build/signoff/po_pair_ff_hot).

Most of that sigma came from the latch devices, so the latch NMOS was
widened from 4u to 8u (Comparator failures, "Offset sigma over 6 mV at ff,
1.08 V and 85 C with the product's drive"). Over samples 1 to 150 at
ff_hot_lv the array with the 8u latch reads (run build/signoff/l8_offset,
extracted array):

| ff_hot_lv, 8u latch NMOS | 15 A | 1 A | 8 A | 15 B | 1 B | 8 B |
|---|---|---|---|---|---|---|
| offset sigma, 150 samples (mV) | 4.82 | 4.91 | 3.99 | 5.12 | 4.76 | 4.19 |
| mean of the samples (mV) | +0.6 | +7.1 | -4.2 | -2.5 | -4.2 | -6.8 |
| threshold without mismatch (mV) | 0.8 | 7.2 | -4.0 | -2.4 | -4.0 | -5.6 |

Every row of the crossing is met. The thresholds moved by up to 4.8 mV
from the 4u latch's, the same way as at the locked corners, where 1A and
15A now pass +-10 mV at ss_hot and ss_cold. The other crossings were not
rerun with the product's drive.

## Whole converter

adc_sine was also run at four of the crossings, with the record of the locked
corners (25 samples from the 20th edge after EN), before the mend (runs
x_adc_sine_CORNER) and after it (runs capx_adc_sine_CORNER). Both gave the
same figures.

| corner | largest error (LSB) | lost samples | flash fraction |
|---|---|---|---|
| ss_cold_hv | 1 | 0 | 0.52 |
| ff_hot_lv | 1 | 0 | 0.48 |
| ss_hot_bcs | 1 | 0 | 1 |
| ff_cold_wcs | 1 | 0 | 0 |

The converter reads every sample within 1 LSB with none lost at each of the
four, as at the locked corners. Every conversion at ss_hot_bcs is a flash
and none at ff_cold_wcs, close to the ramp's flash fractions at ss_hot (0.97)
and ff_cold (0.00) in the CI run of 3f22105. At 1.32 V the slow devices run
half their conversions as searches (0.52 at ss_cold_hv, against 0.97 on the
ramp at ss_cold).
