# Real-number model

The model (rtl/forswap_model.sv) is the converter written as its equations in
real numbers around the controller itself. It computes each conversion's
timing from the clock, the held sample and the comparators' decision times,
presents the two decision banks to forswap_ctrl at every clock edge as the
ready logic would leave them, and takes CODE, VALID and FLASH from the
controller. Every parameter is read from a file at the start, and a run
stops if one is missing. The file is written by the model bench from block
benches of the same corner and mismatch sample, run in the same command.
The array is drawn, but these block benches, like every bench of the
converter's configuration, simulate its schematic with its estimated wire
loads.

The model runs in Icarus (`iverilog -g2012`). A 1024-sample record takes
well under a second. The model bench (`python -m forswap.model`) and the
agreement bench (`python -m forswap.model --agree`) are command benches that
list forswap_array, forswap_th, forswap_ready and forswap_bank and simulate
them through the sign-off header and netlist.

## Equations

A conversion n samples at the rising edge of the local clock, a time
`clock_delay` after the CLK pin. Edge 1 after EN converts on channel B and
the channels then alternate. The held differential of channel c is

    held = gain(c) * vin + pedestal(c)

Comparator k of channel c trips at

    vth(c, k) = tap(k) - tap(16 - k) + offset(c, k) + kick(k) in a flash

and decides a time after its fire line rises of

    t(c, k) = t0(c, k) + tau(c, k) * ln(v1(c, k) / |held - vth|)   for |held - vth| < v1(c, k)
    t(c, k) = t0(c, k)                                              otherwise

so the time grows logarithmically into metastability, and an input exactly on
a threshold never decides and is left to the deadline rule.

The loop follows forswap_ready:

- The mode is sampled at the local rising edge. The array counts as busy,
  and the conversion runs as a flash, while the previous conversion has not
  reached IDLE or is still waiting for its GO.
  The transistors take it a little earlier: their mode latch closes at the
  edge, so an array that goes idle less than about 0.3 ns before the local
  edge at ss_cold already converts as a flash (ready_mode, run
  m34h_mode_ss_cold), and a start near that boundary waits up to about
  1.8 ns longer for the latch to settle. The model has neither.
- GO rises `start_delay` after the local edge, or `restart_delay` after the
  previous GO fell if that is later. A start still waiting at the next edge
  gives way to it and never runs, so its bank keeps RAN clear.
- In a search comparator 8 fires `fire_search` after GO, and each child
  fires `gate_delay` after its parent decides. DONE follows the leaf by
  `done_search`.
- In a flash comparator 8 fires `fire_search` after GO and the others
  `fire_flash` after it. DONE follows the last decision by `done_flash`.
- A conversion without DONE at the falling edge after the next rising edge
  is killed there. GO falls `go_fall` after DONE or the kill, and the bank
  gate closes `bank_close` later. A decision sets its bank flag
  `bank_delay` after it, and only if that is before the gate closes.
- The array is idle `idle_delay` after GO falls.

A bank is clear from the arming of a start on its channel until that start's
GO. The controller then samples it at the next rising edge and at the
deadline, and applies the deadline rule and the encoders as built.

## Parameters

| parameter | block bench in the model command | how |
|---|---|---|
| tap(k) | forswap_array with its ladder | taps t1 to t15 at the operating point, before any firing |
| offset(c, k) | forswap_array cut down to the two units searched, one run a pair | trip point in a search less tap(k) - tap(16 - k) of the same run |
| kick(k) | forswap_array whole, comparators 1, 8 and 15 of channel A searched alone, then with all fifteen firing | flash trip less search trip of the same run, linear in k between them and used on both channels |
| t0, tau, v1 | forswap_array cut down to units 8 and 15, both channels | least-squares fit of fire line to output at 5, 15, 60 and 300 mV of either sign, linear in the distance from comparator 8 between them |
| gain(c), pedestal(c) | forswap_th with the comparators' gate load | straight line through the held sample at -350, 0 and +350 mV on each channel |
| segment delays | clock gate, forswap_ready, both forswap_bank and forswap_array, held inputs from sources | one search from an idle array and the flash that waits for it |

The trip points are found by bisection as in cmp_offset, with four steps
over +-25.6 mV around the ideal threshold, so each is known to 3.2 mV (the
cmp_offset testbench takes six steps over +-51.2 mV). When every read of a
range falls on one side, the range moves that way by its own width from the
nearest level read on the other side, at most twice. Each pair of
comparators fires once unread first, and a search with more than two
decisions still open at the read fails the run. The block deck fires for
2.1 ns in a 3 ns cycle. It fired for 1.3 ns in 2 ns until the extracted array
replaced the schematic, when sample 1 at ss_hot read six decisions of
comparator 1 still open. Channel A's comparator k is
searched beside a comparator of channel B about seven thresholds away, which
never shares a tap with it. For the decision times the trips of comparators
8 and 15 are searched and refined to 0.4 mV first, in the same run.

Only the flash needs the whole array, so the searches and the decision
times run on the array cut down to the units that fire (forswap.units, and
the Offset testbench of the comparator's notes), one ngspice run for each
pair of units. Every run draws its own mismatch from the sample's seed, so
each offset is taken against the taps of its own run, and the kick is the
difference of two trips found in the whole array's run. A sample of the
model combines these draws. At ss_hot a sample took 222 s of CPU against
453 s when every search ran on the whole array: 75 s for the whole array's
run, 52 s for the fifteen cut runs, 16 s for the decision times and 67 s for
the loop bench (run s3 model_ss_hot2, sample 1, against the CI run of
163d6ce). The kick of that sample was +17.6, +1.6 and -14.4 mV at
comparators 1, 8 and 15, as in the CI run, since the whole array's run draws
the same mismatch as before.

The input of the ENOB record is a coherent sine of 449 cycles in 1024
samples at 250 MS/s (109.6 MHz), 0.378 V differential peak, 0.5 dB below
full scale. A sine 0.2 dB below full scale was tried first, and with the
mismatch of three samples its fitted amplitude reached the end codes, so
those samples gave no figure. ENOB is taken from a three-term sine fit at the known frequency after
a check that the record is coherent and not clipped. DNL comes from the sine
histogram of the same record, each inner code width divided by the mean
inner width, and dnl_max_lsb is its largest magnitude. Both are in
python/forswap/spectrum.py.

## Agreement with the transistors

model_agree runs the same block benches at the corner without mismatch and
then the whole converter (forswap_adc, every block as transistors, the
controller co-simulated) for 8 clock edges of a 109.4 MHz sine at 250 MS/s,
0.39 V differential peak. The clock starts at 40 ns, once the ladder has
settled from power-down, so no cycle is spent on the start. A conversion's
search time runs from the CLK pin edge to DONE (`xadc.xrdy.done`), and its
mode is BFL while its GO is high. The model
converts the same input at the same edges. bs_time_error_pct is the
magnitude of the difference of the mean search times, in percent of the
transistors', over the conversions that ran as a search to DONE in both. The
signed figure is printed beside it.

## Figures

Every figure below is from the schematic (these benches do not take the drawn array), made by
`signoff sim build/model/scratch.toml BENCH --corner C` with a scratch
configuration that includes the project's limits and lists the model and
model_agree benches as in forswap.toml. Mismatch samples were taken with
`--samples 2 -j 1`. The run folder under build/signoff is named in each
table.

### Model figures

| corner, sample | enob | flash_fraction | dnl_max_lsb | lost samples | CPU of the sample | run |
|---|---|---|---|---|---|---|
| tt, 1 | 3.872 | 0.500 | 0.180 | 0 | 272 s | model_model_tt |
| tt, 2 | 3.767 | 0.500 | 0.278 | 0 | 985 s | model_model_tt |
| ss_hot, 1 | 2.135 | 0.967 | 0.239 | 32 | 245 s | model_model_ss_hot |
| ss_hot, 2 | 3.746 | 0.999 | 0.399 | 0 | 255 s | model_model_ss_hot |

The specification's limit is 3.6 bits at ss_hot. Sample 1 misses it, and
the cause is in the loop, not in the comparators' offsets. At ss_hot almost
every conversion runs as a flash that waits for the one before. A flash
cycle is `restart_delay + go_fall + fire_flash + t + done_flash`, about
3.25 ns plus the decision time t of the comparator nearest the input. That
is longer than the 4 ns period once t passes about 0.77 ns, which happens
below about 15 mV of overdrive. Each such flash starts later than the one
before, and when a start has not had its GO by the next edge that
conversion is lost. Sample 1 lost 32 of 1024 samples this way (3 more were
killed at the deadline), and each lost sample shows as the code the pins
carry. Sample 2 has the same segments
within 40 ps and lost none. The chain has almost no margin at ss_hot.

Sample 2 at tt cost 985 s because its array bench stopped on its time step
at VREFP with the default integration and was repeated with gear
integration, which takes about three times the CPU. The gear repeat gave
tau 34 to 35 ps against 28 to 30 ps from the trapezoidal runs of the other
samples, so part of that difference may come from the integration method.

### Block parameters

The tt model runs fitted the decision law at 3, 12, 60 and 300 mV. At
ss_cold a 3 mV firing did not decide within the block deck's firing, so the
set was changed to 5, 15, 60 and 300 mV for the ss_hot model runs and every
agreement run.

| parameter | tt, sample 1 | ss_hot, sample 2 |
|---|---|---|
| t0, comparators 8A, 15A, 8B, 15B | 393, 403, 393, 405 ps | 612, 627, 609, 625 ps |
| tau, same comparators | 28.5, 29.1, 29.6, 30.0 ps | 58.7, 56.4, 59.6, 57.5 ps |
| flash less search trip, comparators 1A, 8A, 15A | +14.4, -1.6, -20.8 mV | +14.4, -1.6, -11.2 mV |
| track-and-hold gain, A and B | 0.9979, 0.9979 | 0.9973, 0.9977 |
| pedestal, A and B | -0.07, -0.12 mV | -0.36, -0.42 mV |

The flash trips sit inward of the search trips at both ends, by up to
20.8 mV at tt, against the 5 mV budget for the kick shift.

| segment (loop bench) | tt, sample 1 | ss_hot, sample 2 | budget tt / ss_hot |
|---|---|---|---|
| CLK pin to the local CK (clock_delay) | 0.284 ns | 0.425 ns | |
| local CK to GO, idle array (start_delay) | 0.468 ns | 0.721 ns | |
| GO to fire line 8 (fire_search) | 0.170 ns | 0.267 ns | |
| CLK pin to the first firing, sum of the three | 0.923 ns | 1.414 ns | 0.7 / 1.1 ns |
| decision to the child's fire line (gate_delay) | 0.227 ns | 0.345 ns | |
| leaf decision to DONE (done_search) | 0.211 ns | 0.325 ns | 0.15 / 0.25 ns |
| DONE to GO falling (go_fall) | 0.197 ns | 0.276 ns | |
| GO falling to the bank gate closed (bank_close) | 0.066 ns | 0.113 ns | |
| decision to its bank flag (bank_delay) | 0.158 ns | 0.251 ns | |
| GO falling to the GO of a waiting start (restart_delay) | 1.210 ns | 1.879 ns | |
| GO to the other fire lines of a flash (fire_flash) | 0.247 ns | 0.377 ns | |
| last flash decision to DONE (done_flash) | 0.419 ns | 0.653 ns | |
| GO falling to IDLE (idle_delay) | 0.966 ns | 1.505 ns | |
| search in the loop bench, CLK pin to DONE | 3.520 ns | 5.457 ns | 2.9 / 4.4 ns |

### Agreement

| corner | model | transistors | searches compared | bs_time_error_pct (signed) | mean flash, model against transistors | CPU | run |
|---|---|---|---|---|---|---|---|
| tt | 3.583 ns | 3.480 ns | 4 | 2.96 (+2.96) | 2.113 against 1.981 ns over 4 flashes | 637 s | model_agree_tt |
| ss_hot | 5.622 ns | 5.392 ns | 1 | 4.28 (+4.28) | 5.555 against 5.565 ns over 7 flashes | 472 s | model_agree_ss_hot |
| ss_cold | 5.454 ns | 5.287 ns | 1 | 3.15 (+3.15) | 5.405 against 5.582 ns over 7 flashes | 550 s | model_agree_ss_cold |
| ff_cold | 2.414 ns | 2.327 ns | 8 | 3.73 (+3.73) | | 674 s | model_agree_ff_cold |

At tt the model and the transistors ran the same mode at every edge,
searches and flashes alternating, and the model's flashes were 6.7% slower.
A first tt run with 10 edges and the clock started at 60 ns gave 2.95% over
5 searches for 862 s of CPU, which is why the run now has 8 edges from
40 ns. At ss_hot only the first conversion after the clock
starts runs as a search, because every later one waits for the one before,
so the search figure rests on one conversion there, and the same holds at
ss_cold. The flashes after it agree within 0.2% on average at ss_hot. At
ss_cold the model's flashes are 3.2% faster on average, and the last two
flashes of the transistor run took 5.83 and 5.87 ns against 5.38 ns in the
model. The decision law fits ss_cold worst (rms 11 to 24 ps against 2 to
9 ps at the other corners).

At every corner the model's search is 3 to 4% slower than the transistors'.
The decision times come from the block deck, whose fire lines are driven by
an inverter pair sized as sg13g2_and2_2, while forswap_ready drives them
from an inv_4, so part of the difference is expected there.

### Planted fault

tests/faults/cmp_tail_weak.patch draws the comparator's four clocked tails at
4u instead of 8u. In a copy of the project with the patch applied
(build/model/fault, run model_fault_ss_hot, samples 1 and 2 at ss_hot) the
array bench gave t0 669 to 707 ps and tau 62 to 67 ps for sample 2, against
609 to 627 ps and 56 to 60 ps for the same sample of the design. The model
gave enob 1.268 and 1.889 (121 and 52 lost samples, 11 and 8 conversions
killed at the deadline), against 2.135 and 3.746 for the design. Tails of 2u
left more than two decisions of a bisection open at their read at ss_hot,
so the bench stopped without a figure, and 4u was chosen so that the figure
itself moves.
