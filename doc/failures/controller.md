# Controller

## No code for an input exactly on threshold 8

In the controller's first bench, an input exactly on threshold 8 gave no
VALID: comparator 8 never resolved, the bank showed nothing resolved, and
the controller treated the sample as lost.

**Cause.** VALID was qualified by "some comparator resolved by the
deadline". The deadline rule already gives a code for that case (code 8),
so the qualification dropped a valid code.

**Fix.** VALID marks every conversion once the pipeline holds one after
EN. The bench now counts a sample as lost only when its conversion never
started (no GO for its START).

## Controller inputs above bit 31 misread in co-simulation

Through d_cosim the controller read code 8 for a bank pattern that should
give 9.

**Cause.** ngspice's Verilator shim for vlnggen sets input bits with a
32-bit shift, so bits 32 to 63 of the 64-bit input vector land on the wrong
bits. vlnggen also names its library after a `.v` source, so with only
SystemVerilog sources it wrote a file called `.so`.

**Fix.** ctrl.mk builds the library against a copy of the shim with a 64-bit
shift, which vlnggen finds first on its search path, and renames the
library. The build fails if the copy still holds the 32-bit shift.

## Unknown values after reset in the reset test

With EN rising at the same instant as a falling clock edge and every input
unknown, an unknown value reached the deadline sample for two cycles.

**Cause.** The release of the asynchronous reset met a clock edge, which
the converter never does because its clock gate holds the clock low while
EN changes.

**Fix.** The reset test holds the clock low for half a period before EN
rises, as the clock gate does. Recovery of EN against both clock edges
belongs to the controller's flow and SDC, which are not built yet.
