# Forswap datasheet

Every figure below is from the drawn array's extracted netlist (capacitance only) with the schematics of the other blocks, whose wires carry estimated loads, made by `signoff run signoff/forswap.toml` at commit c14dccb (.ci/run on a clean clone with an empty HOME and CI=true, 105 minutes on 8 cores), unless a row says otherwise. The whole-converter benches run every analog block as transistors with the controller co-simulated through d_cosim. "not run" marks a bench that does not run at that corner, and "no value" one that ran and gave no figure (its run log says why).

## Rows

Each row of the sign-off with its limit, its figure at each corner and its status in that run. A row with mismatch samples gives the range of its samples; its status gives the statistic. Missed rows are listed with their causes in signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold | margin | status |
|---|---|---|---|---|---|---|---|
| cmp_offset_sigma | sigma at most 6 mV over 30 samples |  |  |  |  |  | missed: 8.252565 mV (at most 6) at ss_cold, sigma of 30 samples; 4 values from 5.2055 to 8.2526, 3 outside |
| cmp_decision_time | at most 1.2 ns |  | 1.2 |  |  | +0.00024 | met: 1.19976 ns (at most 1.2) at ss_hot |
| function_typical | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| function_corners | at most 0 | 0 | 1 | 2 | 0 | -2 | missed: 2 (at most 0) at ss_cold; 4 values from 0 to 2, 2 outside |
| ramp_lost_samples | at most 0 | 0 | 8 | 7 | 0 | -8 | missed: 8 (at most 0) at ss_hot; 4 values from 0 to 8, 2 outside |
| ramp_code_error | at most 1 LSB | 1 | 15 | 15 | 1 | -14 | missed: 15 LSB (at most 1) at ss_hot; 4 values from 1 to 15, 2 outside |
| near_threshold | at most 0 |  |  |  |  |  | error: 4 of 4 runs gave no value: at tt, the command of bench adc_meta exited with 2: meta: 25 levels were held more than 0.75 mV from their trip as the comparator fired, so the run did not test what it should; see build/signoff/forswap/spec/adc_meta/tt/command.log |
| power_250 | at most 2.2 mW | 4.395 |  |  |  | -2.195 | missed: 4.3952 mW (at most 2.2) at tt |
| wake_cycles | at most 20 cycles | 4 | 7 | 5 | 4 | +13 | met: 7 cycles (at most 20) at ss_hot; 4 values from 4 to 7 |
| powerdown_current | at most 2 uA | 0.1222 |  |  |  | +1.878 | met: 0.1222 uA (at most 2) at tt |
| power_scaling | at most 50 % (stretch) | 19.21 |  |  |  | +30.79 | stretch, gates nothing |
| no_loss_320 | at most 0 (stretch) |  | 23 |  |  | -23 | stretch, gates nothing |
| enob_model | at least 3.6 bit |  |  |  |  |  | error: 5 of 10 runs gave no value: at ss_hot sample 2, the command of bench model exited with 2: model: the tone leaks into the next bin, so the record is not coherent; see build/signoff/forswap/spec/model/ss_hot_sample_2/command.log |
| model_agreement | at most 15 % |  |  |  |  |  | error: 2 of 4 runs gave no value: at ss_hot, the command of bench model_agree exited with 2: model: converter run: edge 3 got no GO before the edge after it; see build/signoff/forswap/spec/model_agree/ss_hot/command.log |
| logic_bench | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| logic_reset | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| flow_violations | at most 0 | 0 |  |  |  | +0 | met: 0 (at most 0) at tt |
| flow_setup_slow | at least 0 ns | -1.62 |  |  |  | -1.62 | missed: -1.6196 ns (at least 0) at tt |
| flow_hold_slow | at least 0 ns | 0.2491 |  |  |  | +0.2491 | met: 0.2491 ns (at least 0) at tt |
| flow_setup_fast | at least 0 ns | -0.3462 |  |  |  | -0.3462 | missed: -0.3462 ns (at least 0) at tt |
| flow_hold_fast | at least 0 ns | 0.0972 |  |  |  | +0.0972 | met: 0.0972 ns (at least 0) at tt |
| cmp_offset_sigma_c1 | sigma at most 6 mV over 30 samples |  |  |  |  |  | missed: 7.355961 mV (at most 6) at tt, sigma of 30 samples |
| cmp_offset_sigma_c8 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 3.354873 mV (at most 6) at tt, sigma of 30 samples |
| cmp_offset_sigma_b15 | sigma at most 6 mV over 30 samples |  |  |  |  |  | missed: 6.409418 mV (at most 6) at tt, sigma of 30 samples |
| cmp_offset_sigma_b1 | sigma at most 6 mV over 30 samples |  |  |  |  |  | missed: 6.25326 mV (at most 6) at tt, sigma of 30 samples |
| cmp_offset_sigma_b8 | sigma at most 6 mV over 30 samples |  |  |  |  |  | met: 4.153912 mV (at most 6) at tt, sigma of 30 samples |
| cmp_search_step_tt | at most 0.5 ns | 0.885 |  |  |  | -0.385 | missed: 0.88501 ns (at most 0.5) at tt |
| cmp_search_step_ss_hot | at most 0.75 ns |  | 1.411 |  |  | -0.6612 | missed: 1.4112 ns (at most 0.75) at ss_hot |
| power_code_error | at most 1 LSB | 1 |  |  |  | +0 | met: 1 LSB (at most 1) at tt |
| ready_failures | at most 0 | 0 | 0 | 0 | 0 | +0 | met: 0 (at most 0) at tt; 4 values from 0 to 0 |
| th_pedestal_diff | at most 3 mV | 1.369 |  | 1.678 |  | +1.322 | met: 1.6776 mV (at most 3) at ss_cold; 2 values from 1.3693 to 1.6776 |
| th_pedestal_cm | at most 10 mV | 4.19 |  | 3.262 |  | +5.81 | met: 4.18975 mV (at most 10) at tt; 2 values from 3.2616 to 4.1898 |
| cm_shift_c15 | at most 20 mV at vcm [0.58, 0.62] (stretch) | 2 values, 7.2 to 24.8 |  | 2 values, 20 to 20 |  | -4.8 | stretch, gates nothing |
| cm_shift_c1 | at most 20 mV at vcm [0.58, 0.62] (stretch) | 2 values, 12 to 24.8 |  | 2 values, 18.4 to 28 |  | -8 | stretch, gates nothing |
| kick_flash_search | at most 5 mV |  |  |  |  |  | missed: kick_shift_mv is -21.375, at most 5 by its sign alone (a source's current, an earlier edge, an offset with no abs?); if it is right, give the [[bench]] as_printed = ["kick_shift_mv"] |

## Planted faults

Each fault is a patch applied to a copy of the design; it must make its row fail.

| fault | result |
|---|---|
| ctrl_parity_unreset | pass: caught by spec:logic_reset: 367 (at most 0) at tt |
| ctrl_deadline_walk | pass: caught by spec:logic_bench: 18 (at most 0) at tt |
| th_gate_not_bootstrapped | pass: caught by spec:th_pedestal_diff: 128.635 mV (at most 3) at ss_cold; 2 values from 7.9473 to 128.63, 2 outside |
| ready_gate_unbuffered | pass: caught by spec:ready_failures: 50 (at most 0) at ff_cold; 4 values from 26 to 50, 4 outside |
| cmp_tail_weak | fail: spec:enob_model fails without the fault too, so it can catch nothing: list forswap:faults:cmp_tail_weak as pending until it passes |

## Whole converter

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| missing codes on the ramp | 0 | 1 | 2 | 0 | adc_ramp |
| largest code error on the ramp (LSB) | 1 | 15 | 15 | 1 | adc_ramp |
| lost samples on the ramp | 0 | 8 | 7 | 0 | adc_ramp |
| flash fraction on the ramp | 0.67 | 0.53 | 0.56 | 0.00 | adc_ramp |
| bad cycles within 1 mV of the thresholds | 0 | 10 | 7 | 0 | adc_meta |
| of those, flash cycles | 0 | 7 | 7 | 0 | adc_meta |
| flash fraction near the thresholds | 0.67 | 0.50 | 0.53 | 0.00 | adc_meta |
| cycles from EN to the first good code | 4 | 7 | 5 | 4 | adc_wake |

## Power

Power counts the ladder current at VDD, as if the reference ran from VDD. The controller's power is not included; the OpenROAD flow's figure is in the Controller section.

| figure | value | bench, corner |
|---|---|---|
| power at 250 MS/s, near-Nyquist sine (mW) | 4.395 | adc_power, tt |
| of which from VDD (mW) | 4.350 | adc_power, tt |
| of which the ladder (mW) | 0.045 | adc_power, tt |
| flash fraction, 250 MS/s sine | 0.667 | adc_power, tt |
| largest code error, 250 MS/s sine (LSB) | 1 | adc_power, tt |
| power at 250 MS/s in the scaling bench (mW) | 4.395 | adc_scaling, tt |
| power at 100 MS/s (mW) | 0.844 | adc_scaling, tt |
| power at 100 MS/s against 250 MS/s (%) | 19.2 | adc_scaling, tt |
| power-down supply current (uA) | 0.122 | adc_pd, tt |
| lost samples at 320 MS/s | 23 | adc_320, ss_hot |
| flash fraction at 320 MS/s | 0.316 | adc_320, ss_hot |
| largest code error at 320 MS/s (LSB) | 15 | adc_320, ss_hot |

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

cmp_offset and the model's searches and decision times simulate only the comparator units that they fire, cut out of the extracted array with the ladder and every shared net (Comparator, Offset testbench); the model's flash and every other bench simulate the whole extracted array.

## Comparator

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| offset sigma, comparator 15, channel A (mV) | 6.03 (30) | 7.74 (30) | 8.25 (30) | 5.21 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 1, channel A (mV) | 7.36 (30) | 9.61 (30) | 10.83 (30) | 5.88 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 8, channel A (mV) | 3.35 (30) | 4.34 (30) | 3.46 (30) | 2.96 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 15, channel B (mV) | 6.41 (30) | 8.51 (30) | 9.07 (30) | 5.39 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 1, channel B (mV) | 6.25 (30) | 7.69 (30) | 8.97 (30) | 5.44 (30) | cmp_offset, samples in brackets |
| offset sigma, comparator 8, channel B (mV) | 4.15 (30) | 4.89 (30) | 3.96 (30) | 3.84 (30) | cmp_offset, samples in brackets |
| decision time at 5 mV (ns) | 0.73 | 1.2 | not run | not run | cmp_tdec |
| flash against search threshold (mV) | -21.4 | -8.25 | not run | not run | cmp_kick |

## Track-and-hold

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| signal-dependent differential pedestal (mV) | 1.37 | not run | 1.68 | not run | th_pedestal |
| common-mode pedestal (mV) | 4.19 | not run | 3.26 | not run | th_pedestal |
| switch resistance (ohm) | 30.8 | not run | 40 | not run | th_pedestal |

## Real-number model

ENOB and DNL come from the model (doc/model.md) with its parameters from block benches of the same corner and mismatch sample, a 1024-sample near-Nyquist sine at 250 MS/s. The agreement compares the model's mean search time with the transistor converter's.

| run | ENOB (bit) | DNL, largest (LSB) | flash fraction |
|---|---|---|---|
| ss_hot_sample_1 | 0.638 | 0.378 | 0.880 |
| ss_hot_sample_10 | 0.736 | 0.792 | 0.860 |
| ss_hot_sample_2 | no value | no value | no value |
| ss_hot_sample_3 | no value | no value | no value |
| ss_hot_sample_4 | no value | no value | no value |
| ss_hot_sample_5 | 0.745 | 0.533 | 0.858 |
| ss_hot_sample_6 | 0.684 | 0.457 | 0.934 |
| ss_hot_sample_7 | no value | no value | no value |
| ss_hot_sample_8 | no value | no value | no value |
| ss_hot_sample_9 | 0.537 | 0.399 | 0.892 |

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| search time, model against transistors (%) | 3.73 | no value | no value | 4.59 | model_agree |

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
