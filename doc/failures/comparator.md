# Comparator and ladder

All from standalone schematic runs of the block benches while designing.

## Decisions that depended on the previous firing

**Cause.** The tail sources recharged slowly through the input devices, so
the drain nodes started each firing unbalanced. **Fix.** PMOS precharge on
the tail sources.

## The idle channel steered the latch

More than 40 mV of error. **Cause.** The idle channel's precharged sources
dumped charge into the drain nodes late in the evaluation. **Fix.** Drain
switches gated by SA and SB cut the unused channel off the latch.

## Channel selection in the clock path was slow

A NAND and an inverter on CK cost about 0.2 ns. **Fix.** The tails are
clocked by CK directly, with a static select device stacked above, and the
charge compensation is driven by an inverter on the selected pair's source.

## Hysteresis at ss_cold

More than 1 mV. **Cause.** The latch nodes did not finish resetting.
**Fix.** Equalizers on the latch and drain nodes.

## Hold nodes drooped 30 mV after a flash at ss_cold

**Cause.** The compensation clock fell slowly, so the dummies drew charge
after the hold switch had opened. **Fix.** The compensation inverter's NMOS
was raised to 4 um.

## Half-size compensation devices

A flash moved the threshold 9 mV from a search and the common mode 38 mV.
**Fix.** Full-size devices on the signal gates and 7.5 um on the reference
gates. They dominate the comparator's energy, which is now above its budget.

## Bench artefacts

The first firing after the operating point decided wrongly, and a 0.5 ns
reset window was too short. **Fix.** The benches fire each comparator once
before the first read and use longer reset windows.
