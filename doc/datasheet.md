# Forswap datasheet

Every figure below is from the drawn array's extracted netlist (capacitance only) with the schematics of the other blocks, whose wires carry estimated loads, made by `signoff run signoff/forswap.toml` at commit 54859c1 (.ci/run on a clean clone with an empty HOME and CI=true, 69 minutes on 8 cores on this machine), unless a row says otherwise. The whole-converter benches run every analog block as transistors with the controller co-simulated through d_cosim. "not run" marks a bench that does not run at that corner, and "no value" one that ran and gave no figure (its run log says why).

## Rows

Each row of the sign-off with its limit, its figure at each corner and its status in that run. A row with mismatch samples gives the range of its samples; its status gives the statistic. Missed rows are listed with their causes in signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold | margin | status |
|---|---|---|---|---|---|---|---|
| cmp_offset_sigma | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 5.505542 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 3.9435 to 5.5055 |
| cmp_decision_time | at most 1.2 ns |  | 0.991 |  |  | +0.209 | met: 0.99103 ns (at most 1.2) at ss_hot |
| function_typical | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| function_corners | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| ramp_lost_samples | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| ramp_code_error | at most 1 LSB | 1 | 1 | 1 | 0 | +0 | met: 1 LSB (at most 1) at tt; 4 values from 0 to 1 |
| near_threshold | at most 0 |  |  |  |  |  | missed: 4 of 4 runs gave no value: at tt, no line 'bad_cycles = number' was printed (only: deadline_cycles, forced_cycles, flash_fraction, flash_bad_cycles, off_levels, side_misses, cycles, trip_error_max_mv and 1 more); see build/signoff/forswap/spec/adc_meta/tt/command.log |
| power_250 | at most 2.2 mW | 4.065 |  |  |  | -1.865 | missed: 4.0654 mW (at most 2.2) at tt |
| wake_cycles | at most 20 cycles | 8 | 7 | 7 | 7 | +12 | met: 8 cycles (at most 20) at tt; 4 values from 7 to 8 |
| powerdown_current | at most 2 uA | 0.221 |  |  |  | +1.779 | met: 0.221 uA (at most 2) at tt |
| power_scaling | at most 50 % (stretch) | 22.12 |  |  |  | +27.88 | stretch, gates nothing |
| no_loss_320 | at most 0 (stretch) |  | 18 |  |  | -18 | stretch, gates nothing |
| enob_model | at least 3.6 bit |  | 10 values, 3.605 to 3.708 |  |  | +0.0052 | met: 3.6052 bit (at least 3.6) at ss_hot sample 6; 10 values from 3.6052 to 3.708 |
| model_agreement | at most 15 % |  |  |  |  |  | error: 2 of 4 runs gave no value: at ss_hot, the command of bench model_agree exited with 2: mean flash, CLK pin to DONE, over 7 conversions: model 5.683 ns, transistors 5.982 ns (-5.01%); see build/signoff/forswap/spec/model_agree/ss_hot/command.log |
| logic_bench | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| logic_reset | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| flow_violations | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| flow_setup_slow | at least 0 ns | 0.0076 |  |  |  | +0.0076 | met: 0.0076 ns (at least 0) at tt |
| flow_hold_slow | at least 0 ns | 0.2528 |  |  |  | +0.2528 | met: 0.2528 ns (at least 0) at tt |
| flow_setup_fast | at least 0 ns | 0.0702 |  |  |  | +0.0702 | met: 0.0702 ns (at least 0) at tt |
| flow_hold_fast | at least 0 ns | 0.1033 |  |  |  | +0.1033 | met: 0.1033 ns (at least 0) at tt |
| cmp_offset_sigma_c1 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 5.996719 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 5.0317 to 5.9967 |
| cmp_offset_sigma_c8 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 5.175788 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 3.6747 to 5.1758 |
| cmp_offset_sigma_b15 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 5.521552 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 4.3001 to 5.5216 |
| cmp_offset_sigma_b1 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 4.04517 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 2.9617 to 4.0452 |
| cmp_offset_sigma_b8 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 5.300774 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 3.4581 to 5.3008 |
| cmp_systematic_15a | at least -10 mV and at most 10 mV | 2.4 | -4 | -8.8 | 2.4 | +1.2 | met: -8.8 mV (at least -10, at most 10) at ss_cold; 4 values from -8.8 to 2.4 |
| cmp_systematic_1a | at least -10 mV and at most 10 mV | 2.4 | 7.2 | 8.8 | 2.4 | +1.2 | met: 8.8 mV (at least -10, at most 10) at ss_cold; 4 values from 2.4 to 8.8 |
| cmp_systematic_8a | at least -10 mV and at most 10 mV | 0.8 | 0.8 | 0.8 | -0.8 | +9.2 | met: 0.8 mV (at least -10, at most 10) at tt; 4 values from -0.8 to 0.8 |
| cmp_systematic_15b | at least -10 mV and at most 10 mV | 0.8 | -4 | -5.6 | 0.8 | +4.4 | met: -5.6 mV (at least -10, at most 10) at ss_cold; 4 values from -5.6 to 0.8 |
| cmp_systematic_1b | at least -10 mV and at most 10 mV | -4 | 2.4 | 7.2 | -5.6 | +2.8 | met: 7.2 mV (at least -10, at most 10) at ss_cold; 4 values from -5.6 to 7.2 |
| cmp_systematic_8b | at least -10 mV and at most 10 mV | -2.4 | -2.4 | -2.4 | -2.4 | +7.6 | met: -2.4 mV (at least -10, at most 10) at tt; 4 values from -2.4 to -2.4 |
| cmp_systematic_15a_ff_hot | at least -10 mV and at most 10 mV at vdd 1.08, temp 85 |  |  |  | 5.6 | +4.4 | met: 5.6 mV (at least -10, at most 10) at ff_cold temp=85 vdd=1.08 |
| cmp_systematic_1b_ff_hot | at least -10 mV and at most 10 mV at vdd 1.08, temp 85 |  |  |  | -5.6 | +4.4 | met: -5.6 mV (at least -10, at most 10) at ff_cold temp=85 vdd=1.08 |
| cmp_offset_sigma_c15_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 5.846 |  | met: 5.846382 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_offset_sigma_c1_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 6.196 |  | missed: 6.19621 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_offset_sigma_c8_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 5.085 |  | met: 5.085341 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_offset_sigma_b15_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 5.663 |  | met: 5.663431 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_offset_sigma_b1_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 5.449 |  | met: 5.449151 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_offset_sigma_b8_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 5.416 |  | met: 5.416356 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_decision_time_all | at most 1.2 ns |  | 1.217 |  |  | -0.0168 | missed: 1.2168 ns (at most 1.2) at ss_hot |
| cmp_reset_ss_hot | at most 0.35 ns |  | 0.3987 |  |  | -0.04871 | missed: 0.39871 ns (at most 0.35) at ss_hot |
| cmp_energy_tt | at most 0.3 pJ | 0.9967 |  |  |  | -0.6967 | missed: 0.996699 pJ (at most 0.3) at tt |
| cmp_search_step_tt | at most 0.45 ns | 0.7451 |  |  |  | -0.2951 | missed: 0.74512 ns (at most 0.45) at tt |
| cmp_search_step_ss_hot | at most 0.7 ns |  | 1.162 |  |  | -0.4618 | missed: 1.16176 ns (at most 0.7) at ss_hot |
| power_code_error | at most 1 LSB | 4 |  |  |  | -3 | missed: 4 LSB (at most 1) at tt |
| sine_code_error | at most 1 LSB | 1 | 1 | 1 | 1 | +0 | met: 1 LSB (at most 1) at tt; 4 values from 1 to 1 |
| sine_lost_samples | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| ready_failures | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| ready_mode_changes | at most 0 |  |  | 1 |  | -1 | missed: 1 (at most 0) at ss_cold |
| race_mode_faults | at most 0 |  |  | 1 |  | -1 | missed: 1 (at most 0) at ss_cold |
| race_code_error | at most 1 LSB |  |  | 1 |  | +0 | met: 1 LSB (at most 1) at ss_cold |
| race_lost_samples | at most 0 |  |  | 0 |  | +0 | met: 0 (at most 0) at ss_cold |
| ready_failures_ss_hot | at most 0 |  | 0 |  |  | +0 | met: 0 (at most 0) at ss_hot |
| th_pedestal_diff | at most 3 mV | 1.92 |  | 2.172 |  | +0.8275 | met: 2.1725 mV (at most 3) at ss_cold; 2 values from 1.9196 to 2.1725 |
| th_pedestal_cm | at most 10 mV | 3.715 |  | 3.14 |  | +6.285 | met: 3.7154 mV (at most 10) at tt; 2 values from 3.1402 to 3.7154 |
| cm_shift_c15 | at most 20 mV at vcm [0.58, 0.62] (stretch) | 2 values, 2.4 to 7.2 |  | 2 values, 2.4 to 10.4 |  | +9.6 | stretch, gates nothing |
| cm_shift_c1 | at most 20 mV at vcm [0.58, 0.62] (stretch) | 2 values, 2.4 to 7.2 |  | 2 values, 4 to 10.4 |  | +9.6 | stretch, gates nothing |
| kick_flash_search | at most 5 mV | 34.12 | 36.88 |  |  | -31.88 | missed: 36.875 mV (at most 5) at ss_hot; 2 values from 34.125 to 36.875, 2 outside |
| meta_trip_error | at most 10 mV | 11 | 12.52 | 13.53 | 13.05 | -3.525 | missed: 13.525 mV (at most 10) at ss_cold; 4 values from 10.996 to 13.525, 4 outside |
| model_search_ss_hot | at most 3.95 ns |  |  |  |  |  | missed: 1 of 1 runs gave no value: at ss_hot, no line 'search_mean_ns = number' was printed (only: enob, flash_fraction, dnl_max_lsb, lost_samples, cpu_s); see build/signoff/forswap/spec/model/ss_hot/command.log |

## Planted faults

Each fault is a patch applied to a copy of the design; it must make its row fail.

| fault | result |
|---|---|
| ctrl_parity_unreset | pass: caught by spec:logic_reset: 339 (at most 0) at tt |
| ctrl_deadline_walk | pass: caught by spec:logic_bench: 18 (at most 0) at tt |
| th_gate_not_bootstrapped | pass: caught by spec:th_pedestal_diff: 190.483 mV (at most 3) at ss_cold; 2 values from 27.907 to 190.48, 2 outside |
| cmp_tail_weak | fail: spec:model_search_ss_hot fails without the fault too, so it can catch nothing: list forswap:faults:cmp_tail_weak as pending until it passes |
| ready_gate_unbuffered | pass: caught by spec:ready_failures_ss_hot: 342 (at most 0) at ss_hot |

## Whole converter

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| missing codes on the ramp | 0 | 0 | 0 | 0 | adc_ramp |
| largest code error on the ramp (LSB) | 1 | 1 | 1 | 0 | adc_ramp |
| lost samples on the ramp | 0 | 0 | 0 | 0 | adc_ramp |
| flash fraction on the ramp | 0.51 | 0.97 | 0.97 | 0.00 | adc_ramp |
| bad cycles within 1 mV of the thresholds | no value | no value | no value | no value | adc_meta |
| of those, flash cycles | 0 | 0 | 0 | 0 | adc_meta |
| flash fraction near the thresholds | 0.53 | 1.00 | 1.00 | 0.00 | adc_meta |
| cycles from EN to the first good code | 8 | 7 | 7 | 7 | adc_wake |

## Power

Power counts the ladder current at VDD, as if the reference ran from VDD. The controller's power is not included; the OpenROAD flow's figure is in the Controller section.

| figure | value | bench, corner |
|---|---|---|
| power at 250 MS/s, near-Nyquist sine (mW) | 4.065 | adc_power, tt |
| of which from VDD (mW) | 4.023 | adc_power, tt |
| of which the ladder (mW) | 0.042 | adc_power, tt |
| flash fraction, 250 MS/s sine | 0.529 | adc_power, tt |
| largest code error, 250 MS/s sine (LSB) | 4 | adc_power, tt |
| power at 250 MS/s in the scaling bench (mW) | 4.065 | adc_scaling, tt |
| power at 100 MS/s (mW) | 0.899 | adc_scaling, tt |
| power at 100 MS/s against 250 MS/s (%) | 22.1 | adc_scaling, tt |
| power-down supply current (uA) | 0.221 | adc_pd, tt |
| lost samples at 320 MS/s | 18 | adc_320, ss_hot |
| flash fraction at 320 MS/s | 0.48 | adc_320, ss_hot |
| largest code error at 320 MS/s (LSB) | 14 | adc_320, ss_hot |

### Against clock rate

adc_power's sine at each clock rate (written by tools/sweep.py from the adc_power runs in build/signoff/sweep_CORNER (make sweep) at commit 1b79ef6 (tt, ss_hot) and 32bedc2 (ss_cold, ff_cold), whose design and benches are the same (schematic); corners run: ff_cold, ss_cold, ss_hot, tt). A lost sample or a code more than 1 LSB off is a failure and is shown as measured.

| corner | rate (MS/s) | power (mW) | flash fraction | lost samples | largest error (LSB) |
|---|---|---|---|---|---|
| ff_cold | 100 | 0.8846 | 0.0 | 0.0 | 1.0 |
| ff_cold | 150 | 1.2897 | 0.0 | 0.0 | 1.0 |
| ff_cold | 200 | 1.7626 | 0.0 | 0.0 | 1.0 |
| ff_cold | 250 | 2.177 | 0.0 | 0.0 | 1.0 |
| ff_cold | 320 | 2.7664 | 0.0 | 0.0 | 1.0 |
| ss_cold | 100 | 0.5721 | 0.0 | 0.0 | 1.0 |
| ss_cold | 150 | 1.3726 | 0.3889 | 0.0 | 1.0 |
| ss_cold | 200 | 2.2326 | 0.6667 | 2.0 | 2.0 |
| ss_cold | 250 | 3.3573 | 0.9444 | 7.0 | 2.0 |
| ss_cold | 320 | 1.8065 | 0.5 | 14.0 | 15.0 |
| ss_hot | 100 | 0.593 | 0.0 | 0.0 | 1.0 |
| ss_hot | 150 | 1.5805 | 0.5 | 0.0 | 1.0 |
| ss_hot | 200 | 2.3286 | 0.6667 | 2.0 | 2.0 |
| ss_hot | 250 | 3.5329 | 0.9444 | 7.0 | 2.0 |
| ss_hot | 320 | 1.8834 | 0.5 | 15.0 | 15.0 |
| tt | 100 | 0.7161 | 0.0 | 0.0 | 1.0 |
| tt | 150 | 1.0815 | 0.0 | 0.0 | 1.0 |
| tt | 200 | 1.4183 | 0.0 | 0.0 | 1.0 |
| tt | 250 | 3.2352 | 0.5 | 0.0 | 1.0 |
| tt | 320 | 5.096 | 0.7222 | 2.0 | 2.0 |

![power and flash fraction against clock rate](sweep.png)

At ss_cold a conversion whose array goes idle as the mode latch closes can read 15 for code 1 with VALID high: a late mode sample can drop BFL after the fire gates have opened (race_mode_faults, signoff/pending).

## Comparator

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| offset sigma, comparator 15, channel A (mV) | 4.44 (30) | 5.51 (30) | 4.69 (30) | 3.94 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 1, channel A (mV) | 5.43 (30) | 6.00 (30) | 5.19 (30) | 5.03 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 8, channel A (mV) | 4.17 (30) | 5.18 (30) | 3.95 (30) | 3.67 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 15, channel B (mV) | 4.60 (30) | 5.52 (30) | 4.67 (30) | 4.30 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 1, channel B (mV) | 3.41 (30) | 4.05 (30) | 3.61 (30) | 2.96 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 8, channel B (mV) | 3.91 (30) | 5.30 (30) | 3.84 (30) | 3.46 (30) | cmp_offset, samples in brackets |
| decision time at 5 mV, comparator 15, channel A, the bench's gate (ns) | 0.624 | 0.991 | not run | not run | cmp_tdec |
| decision time at 5 mV, slowest comparator and channel, its own gate (ns) | not run | 1.2168 | not run | not run | cmp_tdec_all, slowest 8B at ss_hot |
| flash against search threshold (mV) | 34.1 | 36.9 | not run | not run | cmp_kick |

Each offset sigma is that of one draw of the samples in brackets. A sigma of 30 samples is known to about +-13% (one standard error), so one above about 5.3 mV does not establish a margin against the 6 mV limit.

## Track-and-hold

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| signal-dependent differential pedestal (mV) | 1.92 | not run | 2.17 | not run | th_pedestal |
| common-mode pedestal (mV) | 3.72 | not run | 3.14 | not run | th_pedestal |
| switch resistance (ohm) | 17.9 | not run | 29.3 | not run | th_pedestal |

## Real-number model

ENOB and DNL come from the model (doc/model.md) with its parameters from block benches of the same corner and mismatch sample, a 1024-sample near-Nyquist sine at 250 MS/s. The agreement compares the model's mean search time with the transistor converter's.

| run | ENOB (bit) | DNL, largest (LSB) | flash fraction |
|---|---|---|---|
| ss_hot | 3.712 | 0.177 | 0.986 |
| ss_hot_sample_1 | 3.708 | 0.334 | 0.987 |
| ss_hot_sample_10 | 3.700 | 0.189 | 0.991 |
| ss_hot_sample_2 | 3.648 | 0.145 | 0.982 |
| ss_hot_sample_3 | 3.619 | 0.183 | 0.983 |
| ss_hot_sample_4 | 3.650 | 0.143 | 0.979 |
| ss_hot_sample_5 | 3.694 | 0.232 | 0.983 |
| ss_hot_sample_6 | 3.605 | 0.201 | 0.988 |
| ss_hot_sample_7 | 3.621 | 0.187 | 0.988 |
| ss_hot_sample_8 | 3.689 | 0.229 | 0.986 |
| ss_hot_sample_9 | 3.637 | 0.145 | 0.986 |

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| search time, model against transistors (%) | 4.19 | no value | no value | 5.61 | model_agree |

## Controller

forswap_ctrl through the kit's stock OpenROAD flow (doc/flow.md), timed at the kit's slow and fast Liberty.

| figure | value |
|---|---|
| detailed-route violations | 0 |
| setup slack, slow (ns) | 0.0076 |
| hold slack, slow (ns) | 0.2528 |
| setup slack, fast (ns) | 0.0702 |
| hold slack, fast (ns) | 0.1033 |
| power, OpenROAD default activity (mW) | 5.69 |
| cell area (um2) | 15243 |

## Area

The drawn array (ladder, fifteen comparators and two dummy units) measures 83875 um2, from the forswap_array configuration's run. The rest of the macro is not drawn.

A lower bound for the macro: the array, the four 63 x 63 um hold capacitors (15876 um2) and the controller's cells (15243 um2) come to 0.115 mm2, before the track-and-hold's switches, the ready logic, the banks, the controller's placement density and the top-level wiring.

## Plots

![ramp at tt](ramp_tt.png)

![flash fraction](flash_fraction.png)

This file and its plots are generated by tools/datasheet.py from that run.
