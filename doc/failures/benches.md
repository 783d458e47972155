# Benches and measurements

## Whole-converter runs limited by the print step

The ready logic alone took 8.7 minutes of CPU for 40 ns.

**Cause.** `.tran 10p` caps ngspice's internal step at the print step, so a
40 ns run took 4,000 points at about 90 ms each (PSP devices through OSDI),
and the sparse solver was used.

**Fix.** The benches use `.tran 50p` and `.options klu`. The same deck then
took about a third of the time. Timing is read from interpolated crossings,
and the step is still cut by the truncation-error control at every edge.

## First good code paired with the wrong VALID pulse

The known-answer test of the wake figure read 7 cycles where the table held
10. **Cause.** The measurement took the first VALID pulse after the good
code's sampling edge, which belongs to an earlier conversion while the
pipeline is full. **Fix.** Each conversion keeps the rising edge of its own
VALID pulse, and the wake figure counts to that.

## Control commands that ngspice does not have

adc_pd used `cut` to drop its start-up, and adc_scaling used `mv` to keep
the table of its first transient. Neither is an ngspice command. The
power-down run of the first sign-off run gave no value, and the scaling run
of the CI run at commit 9da9b93 gave none either. **Fix.** The power-down
measurement skips the first 20% of its record itself, and the scaling deck
writes each table under its own name with `wrdata`.
