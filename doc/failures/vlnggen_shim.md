# Controller inputs above bit 31 misread in co-simulation

Through d_cosim the controller read code 8 for a bank pattern that should
give 9.

**Cause.** ngspice's Verilator shim for vlnggen sets input bits with a
32-bit shift, so bits 32 to 63 of the 64-bit input vector land on the wrong
bits. vlnggen also names its library after a `.v` source, so with only
SystemVerilog sources it wrote a file called `.so`.

**Fix.** ctrl.mk builds the library against a copy of the shim with a 64-bit
shift, which vlnggen finds first on its search path, and renames the
library. The build fails if the copy still holds the 32-bit shift.
