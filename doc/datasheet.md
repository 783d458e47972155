# Forswap datasheet

Every figure below is from the schematic (the array is drawn, but only its own configuration takes its extracted netlist, and every bench here simulates its schematic), made by `signoff run signoff/forswap.toml` at commit 1b79ef6 (.ci/run on a clean clone with an empty HOME, 117 minutes), unless a row says otherwise. The whole-converter benches run every analog block as transistors with the controller co-simulated through d_cosim. "not run" marks a bench that does not run at that corner, and "no value" one that ran and gave no figure (its run log says why).

## Rows

Each row of the sign-off with its limit, its figure at each corner and its status in that run. A row with mismatch samples gives the range of its samples; its status gives the statistic. Missed rows are listed with their causes in signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold | margin | status |
|---|---|---|---|---|---|---|---|
| cmp_offset_sigma | sigma at most 6 mV over 30 samples |  |  |  |  |  | error: 1 of 120 runs gave no value: at ff_cold sample 1, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/forswap/spec/cmp_offset/ff_cold_sample_1/run.log |
| cmp_decision_time | at most 1.2 ns |  | 0.8986 |  |  | +0.3014 | met: 0.89858 ns (at most 1.2) at ss_hot |
| function_typical | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| function_corners | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| ramp_lost_samples | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| ramp_code_error | at most 1 LSB | 1 | 1 | 1 | 0 | +0 | met: 1 LSB (at most 1) at tt; 4 values from 0 to 1 |
| near_threshold | at most 0 |  |  |  |  |  | error: 4 of 4 runs gave no value: at tt, the command of bench adc_meta exited with 2: meta: 11 levels were held more than 0.75 mV from their trip as the comparator fired, so the run did not test what it should; see build/signoff/forswap/spec/adc_meta/tt/command.log |
| power_250 | at most 2.2 mW | 3.235 |  |  |  | -1.035 | missed: 3.2352 mW (at most 2.2) at tt |
| wake_cycles | at most 20 cycles | 4 | 4 | 5 | 4 | +15 | met: 5 cycles (at most 20) at ss_cold; 4 values from 4 to 5 |
| powerdown_current | at most 2 uA | 0.1299 |  |  |  | +1.87 | met: 0.1299 uA (at most 2) at tt |
| power_scaling | at most 50 % (stretch) | 22.13 |  |  |  | +27.87 | stretch, gates nothing |
| no_loss_320 | at most 0 (stretch) |  | 20 |  |  | -20 | stretch, gates nothing |
| enob_model | at least 3.6 bit |  |  |  |  |  | error: 3 of 10 runs gave no value: at ss_hot sample 6, the command of bench model exited with 2: model: a sine of 8.01 codes at 7.49 is clipped by the end codes; see build/signoff/forswap/spec/model/ss_hot_sample_6/command.log |
| model_agreement | at most 15 % | 2.96 | 4.28 | 3.15 | 3.73 | +10.72 | met: 4.28 % (at most 15) at ss_hot; 4 values from 2.96 to 4.28 |
| logic_bench | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| logic_reset | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| flow_violations | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| flow_setup_slow | at least 0 ns | -1.62 |  |  |  | -1.62 | missed: -1.6196 ns (at least 0) at tt |
| flow_hold_slow | at least 0 ns | 0.2491 |  |  |  | +0.2491 | met: 0.2491 ns (at least 0) at tt |
| flow_setup_fast | at least 0 ns | -0.3462 |  |  |  | -0.3462 | missed: -0.3462 ns (at least 0) at tt |
| flow_hold_fast | at least 0 ns | 0.0972 |  |  |  | +0.0972 | met: 0.0972 ns (at least 0) at tt |
| cmp_offset_sigma_c1 | sigma at most 6 mV over 30 samples |  |  |  |  |  | missed: 8.459624 mV (at most 6) at tt, sigma of 30 samples |
| cmp_offset_sigma_c8 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 5.07851 mV (at most 6) at tt, sigma of 30 samples |
| cmp_offset_sigma_b15 | sigma at most 6 mV over 30 samples |  |  |  |  |  | missed: 6.210766 mV (at most 6) at tt, sigma of 30 samples |
| cmp_offset_sigma_b1 | sigma at most 6 mV over 30 samples |  |  |  |  |  | missed: 7.603798 mV (at most 6) at tt, sigma of 30 samples |
| cmp_offset_sigma_b8 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 5.093264 mV (at most 6) at tt, sigma of 30 samples |
| cmp_search_step_tt | at most 0.5 ns | 0.6631 |  |  |  | -0.1631 | missed: 0.66309 ns (at most 0.5) at tt |
| cmp_search_step_ss_hot | at most 0.75 ns |  | 1.046 |  |  | -0.2962 | missed: 1.04625 ns (at most 0.75) at ss_hot |
| power_code_error | at most 1 LSB | 1 |  |  |  | +0 | met: 1 LSB (at most 1) at tt |
| ready_failures | at most 0 | 0 | 1 | 1 | 0 | -1 | missed: 1 (at most 0) at ss_hot; 4 values from 0 to 1, 2 outside |
| th_pedestal_diff | at most 3 mV | 1.592 |  | 1.9 |  | +1.1 | met: 1.8996 mV (at most 3) at ss_cold; 2 values from 1.5924 to 1.8996 |
| th_pedestal_cm | at most 10 mV | 5.003 |  | 3.863 |  | +4.997 | met: 5.00315 mV (at most 10) at tt; 2 values from 3.863 to 5.0031 |
| cm_shift_c15 | at most 20 mV at vcm [0.58, 0.62] (stretch) | 2 values, -4 to 24.8 |  | 2 values, -18.4 to 18.4 |  | -4.8 | stretch, gates nothing |
| cm_shift_c1 | at most 20 mV at vcm [0.58, 0.62] (stretch) | 2 values, -21.6 to 18.4 |  | 2 values, -21.6 to 26.4 |  | -6.4 | stretch, gates nothing |
| kick_flash_search | at most 5 mV |  |  |  |  |  | missed: kick_shift_mv is -14, at most 5 by its sign alone (a source's current, an earlier edge, an offset with no abs?); if it is right, give the [[bench]] as_printed = ["kick_shift_mv"] |

## Planted faults

Each fault is a patch applied to a copy of the design; it must make its row fail.

| fault | result |
|---|---|
| ctrl_parity_unreset | pass: caught by spec:logic_reset: 367 (at most 0) at tt |
| ctrl_deadline_walk | pass: caught by spec:logic_bench: 18 (at most 0) at tt |
| th_gate_not_bootstrapped | pass: caught by spec:th_pedestal_diff: 120.017 mV (at most 3) at ss_cold; 2 values from 5.6577 to 120.02, 2 outside |
| ready_gate_unbuffered | fail: spec:ready_failures fails without the fault too, so it can catch nothing: list forswap:faults:ready_gate_unbuffered as pending until it passes |
| cmp_tail_weak | fail: spec:enob_model fails without the fault too, so it can catch nothing: list forswap:faults:cmp_tail_weak as pending until it passes |

## Whole converter

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| missing codes on the ramp | 0 | 0 | 0 | 0 | adc_ramp |
| largest code error on the ramp (LSB) | 1 | 1 | 1 | 0 | adc_ramp |
| lost samples on the ramp | 0 | 0 | 0 | 0 | adc_ramp |
| flash fraction on the ramp | 0.50 | 0.97 | 0.97 | 0.00 | adc_ramp |
| bad cycles within 1 mV of the thresholds | 0 | 0 | 0 | no value | adc_meta |
| of those, flash cycles | 0 | 0 | 0 | no value | adc_meta |
| flash fraction near the thresholds | 0.50 | 1.00 | 1.00 | no value | adc_meta |
| cycles from EN to the first good code | 4 | 4 | 5 | 4 | adc_wake |

## Power

Power counts the ladder current at VDD, as if the reference ran from VDD. The controller's power is not included; the OpenROAD flow's figure is in the Controller section.

| figure | value | bench, corner |
|---|---|---|
| power at 250 MS/s, near-Nyquist sine (mW) | 3.235 | adc_power, tt |
| of which from VDD (mW) | 3.188 | adc_power, tt |
| of which the ladder (mW) | 0.048 | adc_power, tt |
| flash fraction, 250 MS/s sine | 0.5 | adc_power, tt |
| largest code error, 250 MS/s sine (LSB) | 1 | adc_power, tt |
| power at 250 MS/s in the scaling bench (mW) | 3.235 | adc_scaling, tt |
| power at 100 MS/s (mW) | 0.716 | adc_scaling, tt |
| power at 100 MS/s against 250 MS/s (%) | 22.1 | adc_scaling, tt |
| power-down supply current (uA) | 0.13 | adc_pd, tt |
| lost samples at 320 MS/s | 20 | adc_320, ss_hot |
| flash fraction at 320 MS/s | 0.5 | adc_320, ss_hot |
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

## Comparator

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| offset sigma, comparator 15, channel A (mV) | 7.71 (30) | 9.43 (30) | 9.85 (30) | 6.42 (29) | cmp_offset, samples in brackets |
| offset sigma, comparator 1, channel A (mV) | 8.46 (30) | 10.26 (30) | 10.92 (30) | 7.49 (29) | cmp_offset, samples in brackets |
| offset sigma, comparator 8, channel A (mV) | 5.08 (30) | 6.29 (30) | 5.31 (30) | 4.44 (29) | cmp_offset, samples in brackets |
| offset sigma, comparator 15, channel B (mV) | 6.21 (30) | 8.51 (30) | 9.36 (30) | 4.94 (29) | cmp_offset, samples in brackets |
| offset sigma, comparator 1, channel B (mV) | 7.60 (30) | 9.21 (30) | 9.56 (30) | 6.48 (29) | cmp_offset, samples in brackets |
| offset sigma, comparator 8, channel B (mV) | 5.09 (30) | 5.96 (30) | 5.30 (30) | 4.28 (29) | cmp_offset, samples in brackets |
| decision time at 5 mV (ns) | 0.55 | 0.899 | not run | not run | cmp_tdec |
| flash against search threshold (mV) | -14 | 3.25 | not run | not run | cmp_kick |

## Track-and-hold

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| signal-dependent differential pedestal (mV) | 1.59 | not run | 1.9 | not run | th_pedestal |
| common-mode pedestal (mV) | 5 | not run | 3.86 | not run | th_pedestal |
| switch resistance (ohm) | 30.8 | not run | 40 | not run | th_pedestal |

## Real-number model

ENOB and DNL come from the model (doc/model.md) with its parameters from block benches of the same corner and mismatch sample, a 1024-sample near-Nyquist sine at 250 MS/s. The agreement compares the model's mean search time with the transistor converter's.

| run | ENOB (bit) | DNL, largest (LSB) | flash fraction |
|---|---|---|---|
| ss_hot_sample_1 | 2.135 | 0.239 | 0.967 |
| ss_hot_sample_10 | 1.696 | 0.400 | 0.932 |
| ss_hot_sample_2 | 3.746 | 0.399 | 0.999 |
| ss_hot_sample_3 | 3.718 | 0.574 | 0.999 |
| ss_hot_sample_4 | 2.515 | 0.196 | 0.984 |
| ss_hot_sample_5 | 2.257 | 0.410 | 0.976 |
| ss_hot_sample_6 | no value | no value | no value |
| ss_hot_sample_7 | no value | no value | no value |
| ss_hot_sample_8 | no value | no value | no value |
| ss_hot_sample_9 | 2.390 | 0.161 | 0.977 |

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| search time, model against transistors (%) | 2.96 | 4.28 | 3.15 | 3.73 | model_agree |

## Controller

forswap_ctrl through the kit's stock OpenROAD flow (doc/flow.md), timed at the kit's slow and fast Liberty.

| figure | value |
|---|---|
| detailed-route violations | 0 |
| setup slack, slow (ns) | -1.6196 |
| hold slack, slow (ns) | 0.2491 |
| setup slack, fast (ns) | -0.3462 |
| hold slack, fast (ns) | 0.0972 |
| power, OpenROAD default activity (mW) | 5 |
| cell area (um2) | 15179 |

## Area

The drawn array (ladder, fifteen comparators and two dummy units) measures 52952 um2, from the forswap_array configuration's run. The rest of the macro is not drawn.

A lower bound for the macro: the array, the four 45 x 45 um hold capacitors (8100 um2) and the controller's cells (15179 um2) come to 0.076 mm2, before the track-and-hold's switches, the ready logic, the banks, the controller's placement density and the top-level wiring.

## Plots

![ramp at tt](ramp_tt.png)

![flash fraction](flash_fraction.png)

This file and its plots are generated by tools/datasheet.py from that run.
