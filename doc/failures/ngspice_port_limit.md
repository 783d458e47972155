# Ready logic dead in the assembled converter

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
