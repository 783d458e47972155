Design review
=============

The Forswap architecture was reviewed before design by reviewers who had
no part in it and who worked concrete cases through it by hand. Nothing was
simulated in the review. A second reading of the architecture and the
specification later added cases S1 to S6. Each row names the test or run
that covers the case, or says that the part which will cover it is not
built yet.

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
     - One decision bank a channel in forswap_ready, cleared only by the
       next GO on its own channel. The mode and the channel are latched
       when GO is set.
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
     - One GO for each START edge: forswap_ready counts START edges and GO
       edges in two toggle flip-flops and sets GO only while they differ
       and the array is idle. KILL acts on its edge.
     - ctrl_bench case 4 (exactly one GO a start, ff_cold timing); adc_ramp
       at ff_cold.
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
     - The CI run of the first cut measured 45 s of CPU a whole-converter
       cycle at tt, 32 s at ss_hot, 34 s at ss_cold and 56 s at ff_cold
       (eight runs at once on eight cores, schematic). The closing note of
       that build gives the time of the CI run.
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
     - forswap_ready arms the start only after a delay cell (0.36 ns at
       tt) on START, and the mode is decided inside forswap_ready. The
       bound on the skew of SELA against START belongs in the controller's
       SDC.
     - The delay is in every whole-converter bench. The SDC bound is not
       built yet (ctrl_flow).
   * - S2
     - The overrun flag was an asynchronous sample in the controller used
       with no settling time, so the controller could decode a search as a
       flash.
     - blocker
     - The mode is decided in forswap_ready (array busy at the START edge,
       sampled by a flip-flop and given the START delay to settle) and
       stored with each bank. The controller decodes from the stored bit.
     - ctrl_bench case 5 (overrun sample forced both ways); adc_power and
       adc_320 print the mode of every sample.
   * - S3
     - A KILL meant for conversion k-1 arrives after k-1 ended by itself and
       clears the GO of flash k, so all fifteen read high.
     - blocker
     - forswap_ready lets KILL clear GO only while the latched channel
       differs from the present SELA, that is while the previous
       conversion is the one running.
     - ctrl_bench cases 4 and 7 (overruns at ss_hot); adc_320.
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
