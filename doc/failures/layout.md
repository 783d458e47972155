# Layout

## Substrate ring too close to the switch's gates (pSD.j)

The first DRC of forswap_ladder gave 8 violations of pSD.j (pSD at least
0.30 um from an NFET gate), one at the bottom end of each of the switch's
eight gates.

**Cause.** The switch came from Magic's sg13_lv_nmos generator with its guard
ring and gate contacts on top only. The generator placed the ring's pSD less
than 0.30 um from the far ends of the gates.

**Fix.** The switch is generated without the ring, and the script draws two
substrate tap columns of its own, with 0.6 um of space between their active
area and the switch's.

## Metal4 risers 0.2 um apart (M4.b)

The same run gave 5 violations of M4.b (Metal4 space 0.21 um) in the gaps
between capacitor columns.

**Cause.** The three metal4 risers in a gap were 0.4 um wide at 0.6 um pitch.

**Fix.** The risers are 0.7 um apart. The TopMetal1 strap of the outermost
one still clears the next column's top plate by 1.78 um.

## Top plates of neighbouring rows 1.6 um apart (TM1.b)

The same run gave 10 violations of TM1.b (TopMetal1 space 1.64 um) where
capacitor rows meet.

**Cause.** The cap_cmim cells were abutted at their 19.2 um height, which
leaves 1.6 um between the 17.6 um top plates.

**Fix.** The rows are 19.4 um apart. The script paints metal5 over each whole
column, so the bottom plates stay one piece across the 0.2 um gap.

## No rppd in the extracted ladder

LVS found no rppd in the layout against 16 in the schematic, with the
message that the resistors had no EXTBlock (111/0).

**Cause.** Magic writes rppd without EXTBlock, and without it Magic does not
see the resistor when the GDS is read back. The first post-step added EXTBlock
only in the top cell, but Magic reads each cell on its own, so the units still
had none. The second added it in the unit cell, but grew it from GatPoly (5/0)
alone, which in Magic's output holds only the resistor's contact heads. The body
is on PolyRes (128/0), so it stayed uncovered.

**Fix.** layout/extblock.py grows EXTBlock by 0.18 um from GatPoly and PolyRes
together inside the unit cell, and adds the merged shape in the top cell to
close the 0.12 um gaps between neighbours. LVS then matched 32 devices and 19
ports.
