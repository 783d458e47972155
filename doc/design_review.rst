Design review
=============

The Forswap architecture was reviewed before design by reviewers who had
no part in it and who worked concrete cases through it by hand. Nothing was
simulated in the review. A second reading of the architecture and the
specification later added cases S1 to S6. Once the first cut had been
measured, its conversion loop was read from internal nodes and the
architecture's Timing, comparator, ready, controller and verification
sections were rewritten (cases Q1 to Q8), and a reviewer who had no part in
the rewrite worked cases through it by hand (P1 to P5). Once the array had
been drawn, its loop was read again from internal nodes of the extracted
array, which gave cases D1 to D10, and a reviewer who had no part in the
revision that followed worked cases through it by hand (V1 to V5).

Each row names the test or run that covers the case and says whether that
run passes, or says that the part which will cover it is not built yet.

Severity is blocker (a binding row or the main function fails), major (a
limit is at risk or a figure is wrong) or minor.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A search killed on a non-leaf comparator. With the input exactly on
       threshold 8, comparator 8 stays unresolved and a walk that takes the
       unfired comparators 12, 14 and 15 as high gives code 15.
     - blocker
     - Deadline rule on two samples of the decision banks (at the next
       rising edge and at the deadline), taking the slow comparator high
       and the rest of the path low, or the rest opposite to it once it has
       resolved.
     - ctrl_bench cases 1 and 2 (inputs on thresholds 4, 8, 10 and 12, a
       parent resolving 0.2 ns before the deadline); adc_meta at every
       corner.
   * - R2
     - A flash started after an overrun clears the decisions that the
       deadline capture of the earlier search still needs, so a code is
       repeated. BF and SELA changing at the edge reach a conversion in
       flight.
     - blocker
     - One decision bank a channel, cleared only by the next start on its
       own channel. The mode is latched when GO is set. Latching the
       channel at GO, as the first cut did, was the cause of Q3; the channel
       is now armed at the edge and run from a latch (P1).
     - ctrl_bench case 3 (DONE 0.2 ns after the edge, next sample 10 codes
       away); the per-sample error printed by adc_power and adc_320.
   * - R3
     - Outer comparators with both input pairs fully steered: the offset
       grows and a common-mode error of the held sample moves the
       threshold by twice its size.
     - blocker
     - Cross pairing (HP against tap k, HN against tap 16-k), long
       low-threshold input devices, held common mode within 10 mV of the
       ladder's.
     - cmp_offset prints comparators 15, 1 and 8 and the threshold shift
       for a held common mode of 0.58 and 0.62 V.
   * - R4
     - Flash kickback: fifteen comparators firing at once shift the held
       sample, so thresholds depend on the mode.
     - blocker
     - Hold capacitors of about 3 pF, antiphase charge compensation on
       every signal gate, budgets on the sum of kicks.
     - cmp_kick (comparator 15 fired alone and with all fifteen) and the
       row kick_flash_search; adc_meta prints its flash cycles apart.
   * - R5
     - The signal-dependent charge of a large transmission gate adds up to
       1.6 LSB to the held differential at the end codes.
     - blocker
     - Bootstrapped NMOS beside the PMOS, input driven through 25 ohm a
       side. The half-size dummies of the architecture were left out because they
       raised the pedestal in simulation (see the track-and-hold's failure
       notes).
     - th_pedestal at tt and ss_cold and the rows th_pedestal_diff and
       th_pedestal_cm.
   * - R6
     - START and KILL held as levels: GO is set again after a kill and a
       short search fires twice.
     - major
     - One GO a start: the start is armed at the clock edge and pending
       until its GO, and the kill is a pulse from the falling edge. START and
       KILL no longer come from the controller.
     - ready_bench (exactly one GO a start) at every corner; adc_ramp at
       ff_cold.
   * - R7
     - Co-simulation timing differs from silicon, and Verilator reads an
       input that is mid-swing at an edge as its old value, so only one
       outcome of each asynchronous sample is ever simulated.
     - major
     - The d_cosim delay is the corner's tlogic. ctrl_bench forces both
       outcomes of every asynchronous sample.
     - ctrl_bench case 5; every whole-converter bench runs with the
       corner's tlogic. The controller's SDC and slack rows are not built
       yet (ctrl_flow).
   * - R8
     - CI time: the whole-converter benches cost far more CPU than CI
       allows at the first cycle counts.
     - major
     - Cycle counts set per bench and cut before corners or rows: 2
       samples a code on the ramp (40 cycles), thresholds at -1 and +1 mV
       (36 cycles), 16- and 24-sample sine records.
     - The CI run of the first cut at commit 9da9b93 measured 45 s of CPU a
       whole-converter cycle at tt, 32 s at ss_hot, 34 s at ss_cold and 56 s
       at ff_cold (eight runs at once on eight cores, schematic), and took
       83 minutes in all. Q6 sets the new aim.
   * - R9
     - Budget errors in the power table and the stretch ratio; the ladder's
       power was not defined.
     - minor
     - Tables corrected; the ladder current is counted at VDD.
     - adc_power prints the power of VDD and of the reference apart.
   * - S1
     - SELA and BF change at the same edge that raises START, and may
       arrive later than START within the controller's output budget. GO
       then latches the old channel and converts the other channel's
       sample.
     - blocker
     - Superseded by P1: the start comes from the local clock edge and the
       channel from the armed and run channel registers of forswap_ready,
       so no controller output races the start. The delay cell that the
       first fix put on START was removed.
     - ready_bench at every corner.
   * - S2
     - The overrun flag was an asynchronous sample in the controller used
       with no settling time, so the controller could decode a search as a
       flash.
     - blocker
     - The mode is decided in forswap_ready (array busy at the clock edge,
       sampled by a latch that closes on the edge, with comparator 8's
       decision time to settle before the other fourteen fire) and
       stored with each bank. The controller decodes from the stored bit.
     - ready_bench (both outcomes of the mode sample); ctrl_bench case 5
       (mode sample forced both ways at the controller); adc_power and
       adc_320 print the mode of every sample.
   * - S3
     - A KILL meant for conversion k-1 arrives after k-1 ended by itself and
       clears the GO of flash k, so all fifteen read high.
     - blocker
     - forswap_ready lets the kill clear GO only while the run channel
       differs from the armed channel, that is while the previous
       conversion is the one running.
     - ready_bench (DONE swept across the falling edge); ctrl_bench case 7
       (overruns at ss_hot); adc_320.
   * - S4
     - Taking the worse of two outer comparators in each sample understates
       each comparator's sigma.
     - major
     - offset_mv is the signed offset of comparator 15; comparators 1 and 8
       get their own signed figures and rows with the same limit.
     - cmp_offset and the rows cmp_offset_sigma, cmp_offset_sigma_c1 and
       cmp_offset_sigma_c8.
   * - S5
     - adc_meta places its levels at the ideal thresholds, while the real
       trip points may lie several mV away, so no input comes within 1 mV
       of a real threshold.
     - major
     - Find each trip point of the assembled converter by a search on the
       input, per channel and corner, then centre the three levels on it.
     - Still open: adc_meta uses the ideal thresholds (signoff/pending).
   * - S6
     - The deadline rule needs three search steps after the edge, while a
       45% duty cycle or 320 MS/s gives less. A late search then takes the
       wrong comparator as the slow one.
     - major
     - If the comparator found late and its child both resolved after the
       edge, the unresolved rest of the path takes the child's decision;
       otherwise the rest is taken opposite to the late comparator. This
       needs two steps.
     - ctrl_bench case 6 (input on threshold 8 with 12 and 10 resolving
       late and 9 unresolved).
   * - Q1
     - The conversion loop of the first cut ran at about twice its budget:
       CLK pin to the first firing 1.31 ns at tt and 2.03 ns at ss_hot, a
       search step of 0.85 and 1.30 ns, GO falling to idle 1.0 and 1.6 ns
       and a flash of 1.76 ns at tt. A search took about 4.5 ns at tt, so
       72 to 75% of the conversions ran as a flash and power was 2.945 mW.
     - blocker
     - Start from the local clock, the channel out of the comparator's
       stack (one clocked tail a channel on its own fire line), every
       fan-out line buffered, a budget for each segment.
     - cmp_tdec (rows cmp_search_step_tt and cmp_search_step_ss_hot);
       ready_bench; power_250; the segment table of doc/loop_timing.md.
   * - Q2
     - ff_cold: the bank gate GOB (a nor2_1 into 31 latches) fell 9 ps after
       DP8 had fallen, so every high decision was stored low and every
       positive input read code 4.
     - blocker
     - GO falls, then the bank gate closes, then the fire lines fall. The
       banks are set-only latches, so a falling decision can no longer
       clear a stored one, and decision and resolved flag come from the
       same two latches (P and N).
     - ready_bench at every corner (bank gate closed before the outputs
       fall); adc_ramp and adc_meta at ff_cold.
   * - Q3
     - ss_hot: channel A was never converted, because the pending
       conversion latched the next SELA when its GO was set.
     - blocker
     - Armed and run channel registers in forswap_ready (P1).
     - ready_bench; adc_ramp at ss_hot and ss_cold.
   * - Q4
     - lost_samples counted only missing VALID pulses, and VALID rose in
       every cycle, so the figure could not fail (0 lost at 320 MS/s beside
       an 11 LSB error). A conversion that never got its GO returned the
       stale bank as a code.
     - major
     - A RAN flag in each bank, no VALID for a conversion that did not
       run, and a lost sample is a missing VALID or a code more than 1 LSB
       from ideal.
     - tests/test_measure.py (a 3 LSB code counts as lost); ctrl_bench case
       8 (RAN clear gives no VALID); adc_320.
   * - Q5
     - tt: a flash at +6.8 mV gave code 10, 2 LSB off, in adc_power, and no
       transistor row held the sine's error.
     - major
     - adc_power.max_error_lsb is a project row at tt (power_code_error).
     - adc_power at tt.
   * - Q6
     - CI took 92 of its 120 minutes at 37 s of CPU a whole-converter cycle
       (2687 MOS, 1240 of them in the banks), before layout, model and
       flow.
     - major
     - Banks of set-only latches (318 MOS a bank against 620), fewer
       devices in the ready logic, a cheaper offset search; no row or
       corner cut.
     - The CI time and the CPU a cycle are in doc/loop_timing.md.
   * - Q7
     - The first cut's comparator decided in 1.18 ns at 5 mV at ss_hot
       against a limit of 1.2 ns, which left nothing for the extracted
       array.
     - major
     - A target of 0.8 ns on the schematic.
     - cmp_tdec at ss_hot (row cmp_decision_time).
   * - Q8
     - adc_meta placed its levels at the ideal thresholds (S5), and the
       deadline never acted at transistor level.
     - major
     - Levels at the real trip points, seeded by a block search of the same
       array in the same command bench; deadline_cycles read from the bank
       nodes.
     - adc_meta at every corner.
   * - P1
     - A search still running at the next edge was moved onto the other
       channel: with the channel latched at every edge, the fire lines
       switched channel mid-decision, bank A closed early and bank B took
       the old conversion's decisions.
     - blocker
     - An armed channel flip-flop loaded from ODD at the edge and a run
       channel latch loaded while GO is low; the fire lines, bank gates and
       clears follow the run channel, and the kill compares the two.
     - ready_bench (a search overrunning the next edge on each channel).
   * - P2
     - The first Timing table did not add up (a 0.45 ns start through four
       gates, a 0.65 ns step beside a 0.9 ns decision, a 0.3 ns idle
       tree).
     - major
     - Budgets restated from cell sums and measurements; comparator 8 fires
       on GO at once; a pending start counts as busy.
     - The segment table of doc/loop_timing.md, measured at tt and ss_hot.
   * - P3
     - 320 MS/s at ss_hot, 45% duty: a kill cleared the GO of the next flash
       0.4 ns after it was set, and with one GO a start the flash never
       ran, so its bank read all unresolved and gave code 15.
     - major
     - The run channel is transparent while GO is low, so it names the
       next conversion before its GO; GO's set is a level with the clear
       dominant; the kill ends by itself once GO is low.
     - ready_bench (DONE swept across the falling edge at 45, 50 and 55%
       duty).
   * - P4
     - adc_meta at three levels a trip point, with a bisection of each trip
       point in the converter, would take about 300 cycles a corner.
     - major
     - Trip points seeded by a block search of the array in the same
       command bench, then one level a threshold and channel.
     - adc_meta's cycle count and CPU seconds, printed with its figures.
   * - P5
     - The start, mode sample, kill, channel registers, RAN and bank order
       moved into forswap_ready but were tested only in the controller's
       own bench, which no longer makes them.
     - major
     - ready_bench: forswap_ready and both banks alone in ngspice, with
       their own cells, real loads and edges, at three duty cycles.
     - ready_bench, a row at every corner, and the planted fault
       ready_gate_unbuffered.
   * - D1
     - DAFS never takes back its excess delay on the drawn array. At tt a
       search is idle 5.4 ns after the clock pin and a flash cycle takes
       2.6 ns, so every search is followed by one or two flashes (67% flash,
       4.4 mW). At ss_hot a flash cycle takes 4.4 ns, longer than a period,
       so searches and the flashes after them are killed at their deadlines
       and half the samples are lost.
     - blocker
     - The DAFS condition governs the budgets: t_BS at most 0.9 T at tt,
       t_BS + t_FL at most 2 T at ss_hot, both read on the extracted array.
     - The segment table of doc/loop_timing.md with t_BS and t_FL at tt and
       ss_hot; function_corners, ramp_lost_samples, power_250, adc_320.
   * - D2
     - The drawn comparator is slow on every segment of the loop: 1.1998 ns
       at 5 mV against 1.2 ns at ss_hot, 1.411 ns for the 14 mV step and
       0.677 ns to reset, with 15 to 24 fF of wire on each latch and drain
       node.
     - blocker
     - Comparator budgets on the extracted unit (0.8 ns decision, 0.7 ns
       step, 0.35 ns reset at ss_hot) and at most 8 fF of wire a node.
     - cmp_tdec at tt and ss_hot: cmp_decision_time, the step rows and
       cmp_reset_ss_hot.
   * - D3
     - The outer comparators' offset (6 to 11 mV sigma at 1 and 15) comes
       from the input type: an NMOS pair at 0.425 V has 3.3 to 6.1 times
       less gm than one at 0.775 V, so the strong pair ends the integration
       early and the weak pair adds little signal.
     - blocker
     - NMOS pairs sized by position with the strong pair's current limited
       to about the weak pair's, by a small tail switch or a current source
       biased from a replica; two candidates compared at all four corners
       before drawing.
     - cmp_offset at comparators 1, 8 and 15 on both channels, every
       corner, 30 samples.
   * - D4
     - A firing costs 1.0 to 1.2 pJ, about 0.7 pJ of it in compensation
       dummies switched from rail to rail, while a flash still moves
       threshold 15 by -21 mV through the latch's regeneration onto the
       floating hold nodes.
     - major
     - Cancellation driven by the comparator's own tail swing; the
       regeneration kick cut at its source; 0.3 pJ a firing.
     - cmp_tdec energy_pj (cmp_energy_tt); cmp_kick (kick_flash_search);
       power_250.
   * - D5
     - The ready logic spends 2.9 ns of a 3.95 ns flash cycle at ss_hot in
       twenty cells, and resizing moved it by 0.05 ns.
     - blocker
     - Level budgets from GO to a fire line, VALID to DONE, DONE to GO
       falling, the bank gate and fire lines, VALID to idle and idle to GO;
       the clock gate one gate and its driver.
     - ready_bench segment figures at every corner; the segment table.
   * - D6
     - The co-simulated controller was faster than the routed one, whose
       outputs reach the ports 1.03 to 1.25 ns after the clock pin in the
       slow Liberty against a tlogic of 0.45 ns.
     - major
     - tlogic set to the routed figures with the derate (1.35 ns at the slow
       corners, 0.6 ns at ff_cold, 0.8 ns at tt); the SDC follows; a
       register after the decode.
     - ctrl_flow slack rows; every whole-converter bench with the new
       tlogic.
   * - D7
     - CI took 105 of its 120 minutes, and the planted comparator fault
       reran ten model samples against a row that failed without it.
     - major
     - Each fault aimed at the shortest bench that shows it; the model
       fault at one model run at ss_hot without mismatch.
     - The CI minutes; the fault cmp_tail_weak against
       model_search_ss_hot.
   * - D8
     - The offset rows of comparators 1 and 8 and of channel B were judged
       at tt only, and no row held the systematic threshold errors of the
       drawn array (to -30 mV at ff_cold).
     - major
     - Every offset row at every corner; a systematic-error row for each
       measured comparator and channel; mirrored unit halves.
     - cmp_offset rows and the cmp_systematic rows.
   * - D9
     - On a fresh clone ``make demo`` stopped at once because the array's
       layout was not drawn, and took about 15 minutes once it was.
     - major
     - ``make demo`` draws the layout and converts its ramp in three runs
       side by side.
     - ``make demo`` on a fresh clone with an empty HOME.
   * - D10
     - Thresholds 1 to 3 of the assembled converter sit more than half an
       LSB low at tt without mismatch, and no row holds it.
     - major
     - Balanced pairs, a mirrored unit, and adc_meta's trip-point errors
       against ideal held within 10 mV.
     - adc_meta at every corner.
   * - V1
     - Without the compensation devices a full flash shrinks the held
       differential by about a third and drops its common mode by about
       80 mV.
     - blocker
     - Firing-charge cancellation kept, matched to each input and driven by
       the tail swing; held differential within 2% and common mode within
       10 mV after a flash at +-350 mV.
     - cmp_kick at comparators 1 and 15.
   * - V2
     - With tlogic at the routed figure, ODD reaches forswap_th later than
       the falling edge at 320 MS/s and 45% duty and would open the track
       phase of the channel in flight.
     - major
     - forswap_th takes its track phases from CK and the armed-channel
       flip-flop of forswap_ready; ODD serves the controller alone.
     - adc_320 at ss_hot; th_pedestal; ctrl_flow slack rows.
   * - V3
     - The first PMOS figures of the plan had the wrong supply and a
       floating bulk, so a pair balanced at ss_hot would be 1.6 to 2.5 times
       too strong elsewhere.
     - major
     - The PMOS candidate is dropped; both candidates keep NMOS pairs.
     - cmp_offset and cmp_tdec at every corner on both candidates.
   * - V4
     - The ss_hot budgets did not add up once counted in cell levels.
     - major
     - Budgets restated from the level counts (t_FL 2.6 ns, t_BS 5.1 ns at
       ss_hot) and the ss_hot condition written as t_BS + t_FL at most 2 T.
     - The segment table at tt and ss_hot; adc_320.
   * - V5
     - The first revision aimed CI at 60 minutes; about 500 converter
       cycles at 30 to 37.5 s of CPU fill 31 to 38 minutes of 8 cores alone.
     - major
     - CI aims at 30 minutes and never runs over 60; its time stands on the
       pending list until the aim is met.
     - The CI minutes and CPU seconds a cycle.
   * - E1
     - A flash whose GO follows the falling edge took BUSY's glitch through
       BF and BFLI, turned search halfway and read 15 for code 2 at ss_hot.
     - blocker
     - BF is held closed while a start is pending.
     - ready_bench late-flash case (runs late_old_ss_hot, late_fix_*);
       adc_sine.
   * - E2
     - The decision-time row read comparator 15, channel A only;
       comparator 8, channel B takes 1.217 ns at ss_hot through its own gate.
     - major
     - Not made: three NAND variants failed on thresholds, offset, speed
       or the sine at ss_cold.
     - cmp_tdec_all at ss_hot (runs tall0_ss_hot to tall4_ss_hot).
   * - E3
     - At ss_cold a full-scale near-Nyquist sine reads 2 LSB off near
       its peaks: kickback moves the floating held sample.
     - major
     - Hold capacitors of about 6 pF a side a channel, with the switches and
       their drivers doubled.
     - adc_sine at every corner (runs sine0_*, sineb1_*, sine7_*).
   * - E4
     - A user who ties EN to VDD never resets the controller or the ready
       logic, and offset sigmas of 30 samples were read as exact.
     - minor
     - The EN port row says to hold EN low until VDD is in range; the
       sigma tables give their precision.
     - README and datasheet text.
   * - E5
     - The mode latch BFLI stayed open until GO, three stages after the GO
       latch, so a mode sample that decided late reached a flash already
       fired and read code 7 for 0 at ss_cold.
     - blocker
     - BFLI closes once a start is pending on an idle array; 1 of 23
       late-sample cases still fails (7 before).
     - ready_mode at ss_cold; ready_bench at every corner.
   * - E6
     - A mode sample resolving late dropped BFL after the fire gates
       opened; a slow ramp read 15 for code 1 at ss_cold.
     - blocker
     - BFLI closes at the edge; a start waits until the mode has settled.
     - ready_mode, adc_race at ss_cold.
   * - E7
     - cmp_offset fired through a slower stand-in gate and held one
       comparator at ff, 1.08 V, 85 C over 30 samples.
     - major
     - Product gates in the bench, six 150-sample rows; latch NMOS 8u in
       two fingers, 1A at 4.91 mV.
     - cmp_offset, run l8_offset.

Results of the covering runs
----------------------------

Each case's covering runs in the CI run of `signoff run signoff/forswap.toml`
on a clean clone of commit cd30d9e (schematic), in the controller's own
benches of that commit, and in the measurements' known-answer tests. "passes"
means every figure of the run that covers the case is within its limit.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Case
     - Covering run
     - Result
   * - R1, S6
     - ctrl_bench cases 1, 2 and 6; adc_meta
     - ctrl_bench passes; adc_meta stops before its level run (open)
   * - R2
     - ctrl_bench case 3; adc_power's per-sample error
     - passes (adc_power's largest error 1 LSB at tt)
   * - R3
     - cmp_offset at 0.58 and 0.62 V of held common mode
     - stretch rows cm_shift_c15 and cm_shift_c1, see the datasheet
   * - R4
     - cmp_kick
     - fails: -14 mV at tt against 5 mV
   * - R5
     - th_pedestal at tt and ss_cold
     - passes (1.59 and 1.90 mV)
   * - R6, S1, S3, P1, P3, P5
     - ready_bench at every corner
     - passes at every corner
   * - R7, S2
     - ctrl_bench case 5; ready_bench (mode sample both ways)
     - passes
   * - R8, Q6
     - CPU a whole-converter cycle and CI time
     - fails the aim: 33 to 54 s of CPU a cycle on the ramp (ss_hot to ff_cold); the spec check of the CI run alone took 4952 s (83 minutes) of its run, against an aim of 50 minutes for all of CI
   * - R9, Q5
     - adc_power at tt
     - power by source printed; power_code_error passes (1 LSB)
   * - S4
     - cmp_offset rows for comparators 15, 1 and 8 on both channels
     - fails: 4.2 to 10.3 mV, no figure at ss_cold
   * - S5, Q8, P4
     - adc_meta
     - fails: stops at its channel A check (signoff/pending)
   * - Q1, P2
     - cmp_tdec step rows; the segment table of doc/loop_timing.md
     - fails: step 0.663 ns at tt and 1.046 ns at ss_hot
   * - Q2
     - ready_bench; adc_ramp at ff_cold
     - ready_bench passes at every corner; the ramp at ff_cold passes
   * - Q3
     - adc_ramp at ss_hot and ss_cold
     - passes
   * - Q4
     - tests/test_measure.py; ctrl_bench case 8; adc_320
     - tests and ctrl_bench pass; adc_320 counts 20 lost samples at 320 MS/s (a stretch row), which the old count could not have shown
   * - Q7
     - cmp_tdec at ss_hot
     - passes the limit (0.899 ns against 1.2), misses the 0.8 ns target

Results of the covering runs, third round
-----------------------------------------

Each case's covering runs in the CI run of ``.ci/run`` on a clean clone of
commit fb5772e (extracted array, the rebuilt ready logic and controller),
and in the scratch runs of the same session named in doc/loop_timing.md and
the comparator note. "passes" means every figure of the run that covers the
case is within its limit.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Case
     - Covering run
     - Result
   * - D1, V4
     - The segment table of doc/loop_timing.md (runs base_loop_* and
       after_loop_*); adc_ramp at every corner
     - fails: t_BS 1.34 T at tt, t_BS + t_FL 12.3 ns at ss_hot; the ramp at
       ss_hot and ss_cold loses 28 and 27 samples
   * - D2
     - cmp_tdec at tt and ss_hot (runs tdec_tt, tdec_ss_hot)
     - the decision at 5 mV passes the limit (1.1998 ns); the step (0.885
       and 1.411 ns) and the reset (0.677 ns) fail
   * - D3, V3
     - cmp_offset rows; the two candidates of the next unit on the schematic
       (Comparator, Next unit)
     - fails on the drawn unit at comparators 1 and 15; the next unit's
       schematic meets the limit at every corner over 10 samples
   * - D4, V1
     - cmp_tdec energy_pj; cmp_kick
     - fails: 1.224 pJ at tt; -21.4 mV kick; the held differential after a
       full flash has no figure yet
   * - D5
     - ready_bench segment figures at every corner (runs r5_ready_*)
     - ready_failures passes; two level budgets are missed by one level
   * - D6, V2
     - ctrl_flow slack rows; ARM to forswap_th; th_pedestal
     - slack rows pass (run ctrl_flow of commit 5cde6f9); th_pedestal passes
   * - D7, V5
     - The CI minutes; cmp_tail_weak against model_search_ss_hot
     - fails the 30-minute aim (see the pending list); the fault's row
       fails without it
   * - D8
     - cmp_offset rows at every corner; cmp_systematic rows (runs off_nom_*)
     - fails at 1B, 15B and 15A
   * - D9
     - ``make demo`` on a fresh clone with an empty HOME
     - 10 min 17 s for the three-run version with the machine busy; the
       four-run version is not timed
   * - D10
     - adc_meta's trip errors (run meta_tt)
     - fails: 21.97 mV at tt, threshold 1 of channel B

Results of the covering runs, after the ready logic's idle tree and the unit sized by position
----------------------------------------------------------------------------------------------

The same cases in the CI run of ``.ci/run`` on a clean clone of commit
d415a9a on this machine (extracted array with the unit sized by position,
the ready logic with active-low resolved lines and a two-input idle tree),
and in the scratch runs named in doc/loop_timing.md. The idle tree now has
four levels of two-input gates where the plan budgets two, because two
levels of four-input gates were slower at every corner where both were read.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Case
     - Covering run
     - Result
   * - D1, V4
     - The segment tables of doc/loop_timing.md (runs a4_*, u_*); adc_ramp
       at every corner
     - the DAFS condition fails (t_BS 1.27 to 1.34 T at tt, t_BS + t_FL
       about 11.8 ns at ss_hot); the ramp passes at every corner (no code
       missing, no sample lost, 1 LSB at most)
   * - D2
     - cmp_tdec at tt and ss_hot
     - the decision at 5 mV passes (0.993 ns at ss_hot); the step (0.747
       and 1.165 ns) and the reset (0.398 ns) fail
   * - D3, V3
     - cmp_offset rows at every corner, 30 samples
     - passes: every sigma of comparators 1, 8 and 15 on both channels is
       within 6 mV at every corner
   * - D4, V1
     - cmp_tdec energy_pj; cmp_kick
     - fails: 0.996 pJ at tt; the flash moves threshold 15 by +32.9 and
       +35.5 mV at tt and ss_hot, and the 250 MS/s sine reads up to 4 LSB
       off at tt
   * - D5
     - ready_bench segment figures at every corner
     - ready_failures passed at tt, ss_hot and ff_cold and failed once at
       ss_cold, where the sweep put no DONE after a rising edge (a coverage
       check of the bench); with the sweep reaching 80 ps past the edge it
       passes at every corner (runs rb5_*)
   * - D8
     - cmp_systematic rows at every corner
     - fails at 1B only (-10.4 mV at tt, -12.0 mV at ff_cold); with three
       capacitors on taps t1 and t15 every threshold is within 8.8 mV at
       every corner and within 7.2 mV at ff, 1.08 V and 85 C (runs
       cap_offset_C and cap_rows_ff_cold, Crossed corners)
   * - D10
     - adc_meta's trip errors
     - fails: 12.47, 24.15, 19.44 and 13.38 mV at tt, ss_hot, ss_cold and
       ff_cold
