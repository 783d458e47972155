# Forswap datasheet

Every figure below is from the drawn array's extracted netlist (capacitance only) with the schematics of the other blocks, whose wires carry estimated loads, made by `signoff run signoff/forswap.toml` at commit b109060 (.ci/run on a clean clone with an empty HOME and CI=true, 108 minutes on 8 cores on this machine, with one other ngspice run beside it for its first 7 and last 20 minutes), unless a row says otherwise. The whole-converter benches run every analog block as transistors with the controller co-simulated through d_cosim. "not run" marks a bench that does not run at that corner, and "no value" one that ran and gave no figure (its run log says why).

## Rows

Each row of the sign-off with its limit, its figure at each corner and its status in that run. A row with mismatch samples gives the range of its samples; its status gives the statistic. Missed rows are listed with their causes in signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold | margin | status |
|---|---|---|---|---|---|---|---|
| cmp_offset_sigma | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 3.907529 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 3.211 to 3.9075 |
| cmp_decision_time | at most 1.2 ns |  | 0.988 |  |  | +0.212 | met: 0.98799 ns (at most 1.2) at ss_hot |
| function_typical | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| function_corners | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| ramp_lost_samples | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| ramp_code_error | at most 1 LSB | 1 | 1 | 1 | 1 | +0 | met: 1 LSB (at most 1) at tt; 4 values from 1 to 1 |
| near_threshold | at most 0 |  |  |  |  |  | missed: 4 of 4 runs gave no value: at tt, no line 'bad_cycles = number' was printed (only: deadline_cycles, forced_cycles, flash_fraction, flash_bad_cycles, off_levels, side_misses, cycles, trip_error_max_mv and 1 more); see build/signoff/forswap/spec/adc_meta/tt/command.log |
| power_250 | at most 2.2 mW | 4.117 |  |  |  | -1.917 | missed: 4.1166 mW (at most 2.2) at tt |
| wake_cycles | at most 20 cycles | 8 | 7 | 7 | 8 | +12 | met: 8 cycles (at most 20) at tt; 4 values from 7 to 8 |
| powerdown_current | at most 2 uA | 0.2216 |  |  |  | +1.778 | met: 0.2216 uA (at most 2) at tt |
| power_scaling | at most 50 % (stretch) | 22.74 |  |  |  | +27.26 | stretch, gates nothing |
| no_loss_320 | at most 0 (stretch) |  | 17 |  |  | -17 | stretch, gates nothing |
| enob_model | at least 3.6 bit |  | 10 values, 3.694 to 3.797 |  |  | +0.0938 | met: 3.6938 bit (at least 3.6) at ss_hot sample 2; 10 values from 3.6938 to 3.7973 |
| model_agreement | at most 15 % |  |  |  |  |  | error: 2 of 4 runs gave no value: at ss_hot, the command of bench model_agree exited with 2: model: no conversion ran as a search to DONE in both the model and the transistors; see build/signoff/forswap/spec/model_agree/ss_hot/command.log |
| logic_bench | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| logic_reset | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| flow_violations | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| flow_setup_slow | at least 0 ns | 0.0076 |  |  |  | +0.0076 | met: 0.0076 ns (at least 0) at tt |
| flow_hold_slow | at least 0 ns | 0.2528 |  |  |  | +0.2528 | met: 0.2528 ns (at least 0) at tt |
| flow_setup_fast | at least 0 ns | 0.0702 |  |  |  | +0.0702 | met: 0.0702 ns (at least 0) at tt |
| flow_hold_fast | at least 0 ns | 0.1033 |  |  |  | +0.1033 | met: 0.1033 ns (at least 0) at tt |
| cmp_offset_sigma_c1 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 4.010102 mV (at most 6) at ss_cold, sigma of 30 samples; 4 values from 3.4118 to 4.0101 |
| cmp_offset_sigma_c8 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 4.286734 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 2.981 to 4.2867 |
| cmp_offset_sigma_b15 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 5.089796 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 4.3788 to 5.0898 |
| cmp_offset_sigma_b1 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 4.278489 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 3.8453 to 4.2785 |
| cmp_offset_sigma_b8 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 3.674679 mV (at most 6) at ss_hot, sigma of 30 samples; 4 values from 2.8087 to 3.6747 |
| cmp_systematic_15a | at least -10 mV and at most 10 mV | -0.8 | -7.2 | -10.4 | 0.8 | -0.4 | missed: -10.4 mV (at least -10, at most 10) at ss_cold; 4 values from -10.4 to 0.8, 1 outside |
| cmp_systematic_1a | at least -10 mV and at most 10 mV | 5.6 | 10.4 | 10.4 | 4 | -0.4 | missed: 10.4 mV (at least -10, at most 10) at ss_hot; 4 values from 4 to 10.4, 2 outside |
| cmp_systematic_8a | at least -10 mV and at most 10 mV | -2.4 | -2.4 | -2.4 | -2.4 | +7.6 | met: -2.4 mV (at least -10, at most 10) at tt; 4 values from -2.4 to -2.4 |
| cmp_systematic_15b | at least -10 mV and at most 10 mV | -2.4 | -7.2 | -7.2 | 0.8 | +2.8 | met: -7.2 mV (at least -10, at most 10) at ss_hot; 4 values from -7.2 to 0.8 |
| cmp_systematic_1b | at least -10 mV and at most 10 mV | -2.4 | 4 | 8.8 | -4 | +1.2 | met: 8.8 mV (at least -10, at most 10) at ss_cold; 4 values from -4 to 8.8 |
| cmp_systematic_8b | at least -10 mV and at most 10 mV | -4 | -5.6 | -4 | -4 | +4.4 | met: -5.6 mV (at least -10, at most 10) at ss_hot; 4 values from -5.6 to -4 |
| cmp_systematic_15a_ff_hot | at least -10 mV and at most 10 mV at vdd 1.08, temp 85 |  |  |  | 0.8 | +9.2 | met: 0.8 mV (at least -10, at most 10) at ff_cold temp=85 vdd=1.08 |
| cmp_systematic_1b_ff_hot | at least -10 mV and at most 10 mV at vdd 1.08, temp 85 |  |  |  | -4 | +6 | met: -4 mV (at least -10, at most 10) at ff_cold temp=85 vdd=1.08 |
| cmp_offset_sigma_c15_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 4.818 |  | met: 4.818458 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_offset_sigma_c1_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 4.91 |  | met: 4.909778 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_offset_sigma_c8_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 3.993 |  | met: 3.993143 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_offset_sigma_b15_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 5.123 |  | met: 5.123355 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_offset_sigma_b1_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 4.759 |  | met: 4.758767 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_offset_sigma_b8_ff_hot | sigma at most 6 mV over 150 samples at vdd 1.08, temp 85 |  |  |  | 4.194 |  | met: 4.194208 mV (at most 6) at ff_cold temp=85 vdd=1.08, sigma of 150 samples |
| cmp_decision_time_all | at most 1.2 ns |  | 1.161 |  |  | +0.0393 | met: 1.1607 ns (at most 1.2) at ss_hot |
| cmp_reset_ss_hot | at most 0.35 ns |  | 0.4264 |  |  | -0.07641 | missed: 0.42641 ns (at most 0.35) at ss_hot |
| cmp_energy_tt | at most 0.3 pJ | 0.9935 |  |  |  | -0.6935 | missed: 0.993547 pJ (at most 0.3) at tt |
| cmp_search_step_tt | at most 0.45 ns | 0.7414 |  |  |  | -0.2914 | missed: 0.74137 ns (at most 0.45) at tt |
| cmp_search_step_ss_hot | at most 0.7 ns |  | 1.156 |  |  | -0.4563 | missed: 1.15625 ns (at most 0.7) at ss_hot |
| power_code_error | at most 1 LSB | 4 |  |  |  | -3 | missed: 4 LSB (at most 1) at tt |
| sine_code_error | at most 1 LSB | 1 | 1 | 1 | 1 | +0 | met: 1 LSB (at most 1) at tt; 4 values from 1 to 1 |
| sine_lost_samples | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| ready_failures | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| ready_mode_changes | at most 0 |  |  | 0 |  | +0 | met: 0 (at most 0) at ss_cold |
| race_mode_faults | at most 0 |  |  |  |  |  | error: 1 of 1 runs gave no value: at ss_cold, the post of bench adc_race exited with 2: race: no search and flash have BUSY falling within 10 ps of each other as BFLI closes, so the trials miss the race; see build/signoff/forswap/spec/adc_race/ss_cold/post.log |
| race_code_error | at most 1 LSB |  |  |  |  |  | error: 1 of 1 runs gave no value: at ss_cold, the post of bench adc_race exited with 2: race: no search and flash have BUSY falling within 10 ps of each other as BFLI closes, so the trials miss the race; see build/signoff/forswap/spec/adc_race/ss_cold/post.log |
| race_lost_samples | at most 0 |  |  |  |  |  | error: 1 of 1 runs gave no value: at ss_cold, the post of bench adc_race exited with 2: race: no search and flash have BUSY falling within 10 ps of each other as BFLI closes, so the trials miss the race; see build/signoff/forswap/spec/adc_race/ss_cold/post.log |
| ready_failures_ss_hot | at most 0 |  | 0 |  |  | +0 | met: 0 (at most 0) at ss_hot |
| th_pedestal_diff | at most 3 mV | 1.92 |  | 2.172 |  | +0.8275 | met: 2.1725 mV (at most 3) at ss_cold; 2 values from 1.9196 to 2.1725 |
| th_pedestal_cm | at most 10 mV | 3.715 |  | 3.14 |  | +6.285 | met: 3.7154 mV (at most 10) at tt; 2 values from 3.1402 to 3.7154 |
| cm_shift_c15 | at most 20 mV at vcm [0.58, 0.62] (stretch) | 2 values, 4 to 4 |  | 2 values, 4 to 12 |  | +8 | stretch, gates nothing |
| cm_shift_c1 | at most 20 mV at vcm [0.58, 0.62] (stretch) | 2 values, 0.8 to 10.4 |  | 2 values, 5.6 to 12 |  | +8 | stretch, gates nothing |
| kick_flash_search | at most 5 mV | 34.88 | 40.25 |  |  | -35.25 | missed: 40.25 mV (at most 5) at ss_hot; 2 values from 34.875 to 40.25, 2 outside |
| meta_trip_error | at most 10 mV | 9.846 | 10.29 | 20.05 | 12.72 | -10.05 | missed: 20.045 mV (at most 10) at ss_cold; 4 values from 9.846 to 20.045, 3 outside |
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
| largest code error on the ramp (LSB) | 1 | 1 | 1 | 1 | adc_ramp |
| lost samples on the ramp | 0 | 0 | 0 | 0 | adc_ramp |
| flash fraction on the ramp | 0.51 | 0.97 | 0.97 | 0.00 | adc_ramp |
| bad cycles within 1 mV of the thresholds | no value | no value | no value | no value | adc_meta |
| of those, flash cycles | 0 | 0 | 0 | 0 | adc_meta |
| flash fraction near the thresholds | 0.57 | 1.00 | 1.00 | 0.00 | adc_meta |
| cycles from EN to the first good code | 8 | 7 | 7 | 8 | adc_wake |

## Power

Power counts the ladder current at VDD, as if the reference ran from VDD. The controller's power is not included; the OpenROAD flow's figure is in the Controller section.

| figure | value | bench, corner |
|---|---|---|
| power at 250 MS/s, near-Nyquist sine (mW) | 4.117 | adc_power, tt |
| of which from VDD (mW) | 4.074 | adc_power, tt |
| of which the ladder (mW) | 0.042 | adc_power, tt |
| flash fraction, 250 MS/s sine | 0.529 | adc_power, tt |
| largest code error, 250 MS/s sine (LSB) | 4 | adc_power, tt |
| power at 250 MS/s in the scaling bench (mW) | 4.117 | adc_scaling, tt |
| power at 100 MS/s (mW) | 0.936 | adc_scaling, tt |
| power at 100 MS/s against 250 MS/s (%) | 22.7 | adc_scaling, tt |
| power-down supply current (uA) | 0.222 | adc_pd, tt |
| lost samples at 320 MS/s | 17 | adc_320, ss_hot |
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

At ss_cold a conversion whose array goes idle about 0.2 ns before its edge can give GO a pulse of about 0.1 ns while the mode latch settles (race_mode_faults, signoff/pending); the mode latch before this commit let BFL fall after the fire gates had opened, and a slow ramp at ss_cold then read 15 for code 1 with VALID high. In this run adc_race's last trials missed the race, so race_code_error and race_lost_samples have no value; placed again after the run, the trials gave 2 of 17 failed, codes within 1 LSB and none lost (run m34i_race_ss_cold, not in CI).

## Comparator

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| offset sigma, comparator 15, channel A (mV) | 3.67 (30) | 3.91 (30) | 3.64 (30) | 3.21 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 1, channel A (mV) | 3.52 (30) | 4.00 (30) | 4.01 (30) | 3.41 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 8, channel A (mV) | 3.46 (30) | 4.29 (30) | 3.12 (30) | 2.98 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 15, channel B (mV) | 4.65 (30) | 5.09 (30) | 5.07 (30) | 4.38 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 1, channel B (mV) | 4.02 (30) | 4.28 (30) | 4.11 (30) | 3.85 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 8, channel B (mV) | 2.99 (30) | 3.67 (30) | 2.85 (30) | 2.81 (30) | cmp_offset, samples in brackets |
| decision time at 5 mV, comparator 15, channel A, the bench's gate (ns) | 0.62 | 0.988 | not run | not run | cmp_tdec |
| decision time at 5 mV, slowest comparator and channel, its own gate (ns) | not run | 1.1607 | not run | not run | cmp_tdec_all, slowest 8B at ss_hot |
| flash against search threshold (mV) | 34.9 | 40.2 | not run | not run | cmp_kick |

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
| ss_hot | 3.817 | 0.141 | 0.999 |
| ss_hot_sample_1 | 3.775 | 0.129 | 0.991 |
| ss_hot_sample_10 | 3.734 | 0.188 | 0.999 |
| ss_hot_sample_2 | 3.694 | 0.171 | 0.999 |
| ss_hot_sample_3 | 3.738 | 0.169 | 0.994 |
| ss_hot_sample_4 | 3.797 | 0.150 | 0.999 |
| ss_hot_sample_5 | 3.752 | 0.172 | 0.999 |
| ss_hot_sample_6 | 3.762 | 0.100 | 0.992 |
| ss_hot_sample_7 | 3.751 | 0.183 | 0.999 |
| ss_hot_sample_8 | 3.748 | 0.206 | 0.999 |
| ss_hot_sample_9 | 3.750 | 0.264 | 0.984 |

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| search time, model against transistors (%) | 3.04 | no value | no value | 6.20 | model_agree |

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
