# Ready logic and decision banks

## Ready logic dead in the assembled converter

The first whole-converter run gave code 8 on every sample. Every net inside
forswap_ready sat near 0 V, although the same schematic had worked alone.

**Cause.** ngspice (45) leaves the nets of a subcircuit unconnected when the
subcircuit has more than 100 ports and any `.param` is defined. The
sign-off header always defines the corner's parameters, and forswap_ready
with both decision banks had 117 ports. A test subcircuit holding one
buffer showed the same: 100 ports worked, 101 did not, and 117 worked again
with the `.param` lines removed.

**Fix.** The two decision banks became a cell of their own, forswap_bank
(66 ports), and forswap_ready now has 74. Every subcircuit of the project
stays at or below 100 ports.

## Search tree reset as a ripple

After a search or a flash the next GO came up to 2.9 ns after GO fell, so a
flash after an overrun started late in its cycle (whole-converter run at tt,
schematic, cycles 3 to 5 of a ramp).

**Cause.** Each child's fire line was the OR of the flash term and its
parent's decision. A child therefore stayed fired until its parent had reset,
and the tree reset one level at a time, each level a comparator reset and a
gate.

**Fix.** Every fire line is `a21o(GO, parent decision, GO and BF)`, so all
fifteen fall one gate after GO and the array resets at once.

## GO slow to rise and the array slow to read as idle

GO took about 0.4 ns to rise, and the array read as idle about 0.9 ns after
the last comparator output fell (same run).

**Cause.** One `nor2_1` of the GO latch drove about twenty gate inputs, and
idle detection ran through a four-level OR tree.

**Fix.** The latch drives a `buf_8` that distributes GO, and idle is four
NOR4 gates into one AND4, followed by a 0.12 ns delay cell for the
comparators' reset. The START delay cell was removed: the arming path (a
flip-flop, the XOR, the AND and the GO latch) already gives BF and SELA
about 0.35 ns to settle.
