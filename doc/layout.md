# Layout

The comparator array (forswap_array) is drawn by short Magic Tcl scripts that
place the kit's generated devices and paint every wire themselves, with no
router. The ladder (forswap_ladder) is drawn and checked. The comparator unit is
not drawn, because forswap_cmp is being redesigned, so the array has no layout
yet and every bench still simulates the schematic.

## Running the scripts

From the project root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/forswap_ladder.tcl </dev/null
```

This writes build/layout/forswap_ladder.gds in about a second. Magic in batch
waits at its prompt after a Tcl error, so the scripts catch every error and
exit with status 1.

Magic writes rppd without EXTBlock (111/0), and when the GDS is read back
without that layer Magic finds no resistor. The script therefore ends by running
layout/extblock.py through $PYTHON_EXE. It draws EXTBlock as Magic's own output
rule would, as the resistor's poly grown by 0.18 um, inside each unit cell (where
Magic looks for it) and merged across neighbours in the top cell.

| file | contents |
|---|---|
| layout/devices.tcl | drawing procedures: rect, patch, via_stack, pin, device_cell, place, device_row, row_with_dummies, dummy_pair, comparator_unit |
| layout/ladder.tcl | the ladder's floorplan constants and the procedure ladder, which draws forswap_ladder |
| layout/forswap_ladder.tcl | runs ladder and writes the GDS |
| layout/forswap_array.tcl | runs ladder and places it in forswap_array, then stops with an error, because forswap_cmp has no device list yet |
| layout/extblock.py | adds EXTBlock to the rppd units |
| layout/snapshot.py | a PNG of a GDS through KLayout in batch |

The ladder has no Makefile rule and no configuration in signoff/ yet. We
checked it with a configuration of kind "analog" kept under build/, which lists
forswap_ladder alone with the array's four corners, the GDS above and the
netlist from `make build/netlist/forswap_ladder.spice`.

## Ladder floorplan

![forswap_ladder, plates and their vias hidden](ladder_layout.png)

The devices are the schematic's: sixteen rppd units of 2 x 3.59 um (500 ohm
each), the power-down switch of 40/0.13 um, and fifteen cap_cmim of 18 x 18 um
from T1 to T15 to VSS.

- The sixteen units and two dummies stand in one row at 2.48 um pitch (the
  generator's 0.48 um spacing), in tap order from the switch at the VREFN end
  to VREFP. The string turns at alternate ends, and each metal1 strap between
  two units is a tap.
- We keep the units in tap order rather than interleaving them. Comparator k
  compares t(k) with t(16-k), and in a string laid out in order a linear
  gradient g a unit moves both taps by the same 0.4 V x g x k(16-k)/32, so
  the threshold does not move. Only the pair's common mode does, by 0.8 mV at
  k = 8 for g = 0.1%. A folded order (1, 16, 2, 15, ...) would turn the same
  gradient into a threshold error of 0.4 V x g x k(8-k)/8.
- Each dummy has both ends on one metal1 strap tied to VSS, so LVS drops it.
- The switch has 8 fingers of 5 um. Its drains are collected on a metal2 strap
  to the bottom of unit 1 (tap 0) and its sources on another to the VREFN pin.
  Two substrate tap columns beside it replace the generator's guard ring (see
  the failure notes).
- The capacitors stand in 5 columns and 3 rows over the row and the tap
  routing, since they use only metal5, MIM and TopMetal1. Their 4860 um2 of MIM
  sets the block's area, and the row, the switch and the routing add none. The
  bottom plates are one metal5 net at VSS, which also screens the taps from
  wiring above.
- Each tap rises on metal2 to its own metal3 track (0.4 um wide, 0.8 um
  pitch), and the fifteen tracks run to pins at the right edge, where the bus
  along the comparator row will start. A metal4 riser takes each track to a
  Via4 and TopVia1 stack in the 4.4 um gap right of its capacitor, and a
  TopMetal1 strap joins the stack to the top plate. The three risers in a gap
  are 0.7 um apart.

| port | layer | place (um from the lower left corner) |
|---|---|---|
| VREFP | Metal2 | bottom edge, x = 48.68 |
| VREFN | Metal2 | left edge, y = 7.05 |
| EN | Metal2 | left edge, y = 8.65 |
| T1 to T15 | Metal3 | right edge, Tk at y = 10.0 + 0.8 (k - 1) |
| VSS | Metal5 | the bottom plates, label at (0.5, 0.5) |

## Results

Every figure below is from the drawn ladder, with the GDS written by the
command above and the configuration under build/ described there.

| check | result | command |
|---|---|---|
| DRC | 0 violations in the kit's KLayout decks (main deck front and back end, maximal deck), one thread | `signoff run build/layout/ladder.toml --only drc,lvs` |
| LVS | 32 devices and 19 ports match: 16 rppd, 15 cap_cmim and the switch, whose 8 fingers merge into one 40 um device. The two dummies are dropped as shorted | as above |
| area | 6867.6 um2 (118 x 58.2 um), forswap_ladder.area_um2 | as above |
| wiring capacitance | 325.5 fF in all, forswap_ladder.wiring_fF | `signoff run build/layout/ladder.toml --only pex` |
| wiring capacitance of a tap | 24 to 37 fF (to VSS and the other taps) | `signoff extract build/layout/ladder.toml forswap_ladder` |
| coupling between neighbouring taps | 8 to 15 fF from about 100 um of metal3 side by side, under 1 fF between other taps | as above |

Density and antenna rules were not run. The extracted netlist has not been
simulated, so the ladder's settling after EN and the thresholds it gives are
still the schematic's. The array's schematic estimates 30 fF of wiring a tap,
and the ladder alone already has 24 to 37 fF, before the bus along the
comparator row.

## Left for the array

- The comparator unit in comparator_unit, from forswap_cmp's device list once
  its redesign is final, with each input pair common-centroid, and its wiring.
- The row of fifteen units between dummy units (row_with_dummies), and the tap
  bus. The fifteen metal3 tracks continue along the row, and comparator k takes
  t(k) and t(16-k).
- The array's pins, a Makefile rule for the layouts, and the layout key of
  forswap_array's configuration, which is still empty. The estimated wire loads
  in the array's netlist go once the array is drawn.
- The EXTBlock step stays for as long as Magic leaves that layer out of rppd.
