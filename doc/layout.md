# Layout

The comparator array (forswap_array) is drawn by short Magic Tcl scripts that
place the kit's generated devices one at a time and paint every wire
themselves. The ladder (forswap_ladder) stands at the left, and a row of
fifteen comparator units (forswap_cmp) between two dummy units runs to its
right. The array is clean in DRC and matches its schematic in LVS. The
extracted array decides comparator 15 within its ss_hot limit by 1.5 ps, but
at ss_hot its reset does not end within the testbench's window, see Results.

![forswap_array, ladder at the left, plates and metal5 hidden](array_layout.png)

## Running the scripts

From the project root, `make layout` writes build/layout/forswap_array.gds in
about five seconds. The unit and the ladder can be written alone:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/forswap_cmp.tcl </dev/null
```

Magic in batch waits at its prompt after a Tcl error, so the scripts catch
every error and exit with status 1.

Magic writes rppd without EXTBlock (111/0), and when the GDS is read back
without that layer Magic finds no resistor. The ladder and array scripts
therefore end by running layout/extblock.py through $PYTHON_EXE. It draws
EXTBlock as Magic's own output rule would, as the resistor's poly grown by
0.18 um, inside each unit cell (where Magic looks for it) and merged across
neighbours in the top cell.

| file | contents |
|---|---|
| layout/devices.tcl | drawing procedures: rect, patch, via_stack, pin, device_cell, place, device_row, row_with_dummies, dummy_pair |
| layout/ladder.tcl | the ladder's floorplan constants and the procedure ladder |
| layout/cmp.tcl | the unit's rows and trunks, and the procedure comparator, which draws forswap_cmp or its dummy |
| layout/forswap_ladder.tcl | writes build/layout/forswap_ladder.gds |
| layout/forswap_cmp.tcl | writes build/layout/forswap_cmp.gds |
| layout/forswap_array.tcl | draws the ladder, the unit and the dummy, places them, draws the buses and writes build/layout/forswap_array.gds |
| layout/extblock.py | adds EXTBlock to the rppd units |
| layout/snapshot.py | a PNG of a GDS through KLayout in batch |

## Comparator unit

The unit holds the 56 devices of forswap_cmp in ten rows, with the routing
channels between them. Every device is one finger of at most 4 um in a
generator cell of its own, so an 8 um input is two halves and the 12 um
compensation PMOS is four pieces of 3 um. LVS merges the parallel pieces back
into the schematic's devices, so the schematic needs no change.

| row | devices | faces |
|---|---|---|
| 0, 1 | channel A inputs MA1 to MA4 and compensation dummies MCA1 to MCA4, 4/1 um halves | down, up |
| 2 | channel A tails, drain selects, compensation inverter NMOS | down |
| 3 | channel A precharge, compensation inverter PMOS, MR6 | up |
| 4 | latch NMOS, output NMOS, NOR and inverter NMOS | down |
| 5 | latch PMOS, reset and equalizer PMOS, output PMOS, NOR and inverter PMOS | up |
| 6 | channel B precharge and compensation inverter PMOS | down |
| 7 | channel B tails, drain selects, compensation inverter NMOS | up |
| 8, 9 | channel B inputs and dummies | down, up |

- A row that faces up has its gate contacts on top. Its gates go up into the
  channel above, its sources and drains down into the channel below, so each
  pair of rows shares one channel for their sources and drains.
- A terminal enters a channel from below on metal2 and from above on metal4,
  through a via stack at the end of its contact column. The channel's tracks
  are metal3 at 0.5 um pitch. Because the two directions use different metals,
  no vertical wire can meet another one, and nets whose spans do not overlap
  share a track.
- Each row's substrate or well tap is a strip in the channel that takes the
  row's sources and drains, beside the row. Sources on VSS or VDD reach the
  strip on metal1 and never use a track. The PMOS rows sit in NWell, rows 5 and
  6 in one well.
- A net met in more than one channel gets a metal4 trunk placed over the rows,
  as near to the middle of its terminals as the other metal4 allows. The ports
  have full-height metal4 trunks at the unit's edges. The fire lines have one
  on each side, with a supply trunk between CKA and CKB.

The unit is mirror-symmetric about its vertical centre line. Every device on
the N side (XNx, TAx, XN, LN, DP) faces its partner on the P side, partners
take one track where their spans allow it and mirrored trunks, and nets that
belong to neither side (CK, NCK, CMx, the fire lines) take the centre line,
mirrored trunk pairs or the whole width. The wiring capacitance of partners
then differs by at most 1.3 fF (XN 20.5 fF, XP 19.2 fF in comparator 15 of the
extracted array).

The inputs of each channel stand cross-quad in two rows. The pair on the held
sample's positive side (MA1, MA2 on TA1) takes the left half and the pair on
the negative side (MA3, MA4 on TA2) the right half, each device split into
halves on both rows and opposite corners, so each pair's centroids coincide.
The compensation dummies of the same gates stand at the row ends, halves
mirrored, and act as the inputs' end dummies.

| unit port | trunk x (um from the left edge) |
|---|---|
| CKA, VSS, CKB, HAP, RP, HBP, DP | 0.5, 1.1, 1.7, 2.3, 2.9, 3.5, 4.1 |
| CKA, VDD, CKB, HAN, RN, HBN, DN | 28.5, 27.9, 27.3, 26.7, 26.1, 25.5, 24.9 |

The dummy unit (forswap_cmp_dummy) places the same devices, with the gate,
source and drain of each on one metal1 piece tied to its row's tap, and every
tap on VSS, NWell included. LVS drops its devices as shorted.

## Array floorplan

- The ladder stands at the origin. The units stand at 29.0 um pitch from
  x = 122 um, dummy first, so comparator k's unit starts at 122 + 29 k um and
  the row ends with the second dummy at 615 um.
- The tap bus is metal5. Each ladder track rises from metal3 through a stack at
  x = 119 um and runs at its own height (y = 10.0 + 0.8 (k - 1) um, 0.3 um wide)
  the length of the row. Comparator k has a Via4 from t(k) onto its RP trunk
  and from t(16-k) onto its RN trunk.
- The held samples (HAP, HAN, HBP, HBN) are metal5 lines 0.4 um wide at
  y = 24 to 27 um. VSS and VDD are metal5 straps 2 um wide at y = 32 and
  36 um, with three Via4 on each unit's trunk. VSS runs on into the ladder's
  bottom plates, and the dummy units hang on VSS alone.
- The fire lines and decisions of each comparator stay on its unit's trunks
  and are pinned at the bottom edge.

| port | layer | place (um from the lower left corner) |
|---|---|---|
| CKAk, CKBk, DPk, DNk | Metal4 | bottom edge, x = 122 + 29 k + 0.5, 1.7, 4.1 and 24.9 |
| HAP, HAN, HBP, HBN | Metal5 | right edge, y = 24, 25, 26, 27 |
| VSS, VDD | Metal5 | right edge, y = 32 and 36 |
| VREFP | Metal2 | bottom edge, x = 48.68 |
| VREFN, EN | Metal2 | left edge, y = 7.05 and 8.65 |

## Ladder floorplan

The devices are the schematic's: sixteen rppd units of 2 x 3.59 um (500 ohm
each), the power-down switch of 40/0.13 um, and fifteen cap_cmim of 18 x 18 um
from T1 to T15 to VSS.

- The sixteen units and two dummies stand in one row at 2.48 um pitch (the
  generator's 0.48 um spacing), in tap order from the switch at the VREFN end
  to VREFP. The string turns at alternate ends, and each metal1 strap between
  two units is a tap.
- We keep the units in tap order rather than interleaving them, with a dummy
  at each end. Comparator k compares t(k) with t(16-k). With a linear
  gradient g a unit, unit i is R (1 + g (i - 8.5)), and
  t(k) = VREFN + 0.4 V x (k + g k(k-16)/2) / 16. Both taps of comparator k
  move by the same 0.4 V x g x k(16-k)/32, so the threshold does not move.
  Only the pair's common mode does, by 0.8 mV at k = 8 for g = 0.1%. A folded
  order (1, 16, 2, 15, ...) would turn the same gradient into a threshold
  error of 0.4 V x g x k(8-k)/8.
- Each dummy has both ends on one metal1 strap tied to VSS, so LVS drops it.
- The switch has 8 fingers of 5 um. Its drains are collected on a metal2 strap
  to the bottom of unit 1 (tap 0) and its sources on another to the VREFN pin.
  Two substrate tap columns beside it replace the generator's guard ring (see
  the failure notes).
- The capacitors stand in 5 columns and 3 rows over the row and the tap
  routing, since they use only metal5, MIM and TopMetal1. The bottom plates
  are one metal5 net at VSS, which also screens the taps from wiring above.
- Each tap rises on metal2 to its own metal3 track (0.4 um wide, 0.8 um
  pitch), and the fifteen tracks run to the right edge, where the tap bus
  starts. A metal4 riser takes each track to a Via4 and TopVia1 stack in the
  4.4 um gap right of its capacitor, and a TopMetal1 strap joins the stack to
  the top plate.

## Results

The layout figures come from the GDS written by `make layout` and from
configurations of kind "analog" kept under build/layout/, which list
forswap_cmp or forswap_array with the array's four corners and the schematic
netlist from `make build/netlist/forswap_array.spice`. The simulations use build/layout/array_sim.toml, which includes the
array's limits and takes the layout through its layout key; `--schematic`
gives the schematic's figure from the same file.

| check | result | command |
|---|---|---|
| DRC, unit and array | 0 violations in the kit's KLayout decks (main deck front and back end, maximal deck), one thread | `signoff run build/layout/array.toml --only drc,lvs` |
| LVS, unit | 56 devices and 12 ports match | `signoff run build/layout/cmp.toml --only drc,lvs` |
| LVS, array | 870 devices and 69 ports match: 838 MOS (in comparator 8, RP and RN are both T8, so MCA3 and MCA4, MCB3 and MCB4 merge), 16 rppd, 15 cap_cmim and the switch. The dummy units and dummy resistors are dropped as shorted | as the DRC |
| area, array | 52952 um2 (615.0 x 86.1 um), forswap_array.area_um2 | as the DRC |
| area, unit | 2436.6 um2 (29.0 um wide), forswap_cmp.area_um2 | as the unit's LVS |
| wiring capacitance | 7526.7 fF in the array, forswap_array.wiring_fF, and 395.8 fF in one unit | `signoff run build/layout/array.toml --only pex` |

Wiring capacitance in the extracted array (`signoff extract
build/layout/array_sim.toml forswap_array`), node to everything:

| node | fF |
|---|---|
| T1, T15 (ends of the tap bus) | 193, 187 |
| T2 to T14 | 228 to 241, of which about 62 fF to each neighbouring tap |
| HAP, HAN, HBP, HBN | 609, 569, 626, 580 |
| CKA15, CKB15 (fire lines, a unit's trunks only) | 50, 60 |
| comparator 15: CK, NCK | 23.5, 21.5 |
| DP15, DN15 | 23, 23 |
| comparator 15: XN, XP | 20.5, 19.2 |
| LN, LP | 15.2, 15.1 |
| XNA, XPA | 14.0, 14.1 |
| TA1, TA2 | 17.2, 9.5 |

Comparator 15 in benches/cmp_tdec.sp, schematic against extracted array:

| figure | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | limit |
|---|---|---|---|---|---|
| tdec_ns | 0.550 | 0.730 | 0.896 | 1.199 | 1.2 at ss_hot |
| tstep14_ns | 0.663 | 0.885 | 1.045 | 1.390 | |
| treset_ns | 0.239 | 0.410 | 0.389 | over 0.43, not found | |
| energy_pj | 0.970 | 1.224 | 0.785 | 0.990 | |

The runs are build/signoff/layout_tdec_sch_tt, layout_tdec_tt,
layout_tdec_sch_ss_hot and layout_tdec_ss_hot, each made by `signoff sim
build/layout/array_sim.toml cmp_tdec --corner C --out build/signoff/RUN`, with
`--schematic` for the schematic. At ss_hot the reset of every case outlasts
the 0.43 ns between the fire line's fall and the next read, so tclear finds
nothing, and signoff voids the run: the decision time above is read from the
run's log, and the row cmp_decision_time is reported as not measured.

Systematic offset without mismatch, benches/cmp_offset.sp at tt (runs
layout_offset_sch_tt and layout_offset_tt, same command):

| comparator | A 15 | A 1 | A 8 | B 15 | B 1 | B 8 |
|---|---|---|---|---|---|---|
| schematic, mV | 10.4 | 0.8 | 2.4 | 0.8 | -0.8 | 0.8 |
| extracted, mV | 4.0 | -4.0 | 0.8 | -5.6 | -15.2 | -4.0 |

The bench brackets each trip point within 1.6 mV and prints the centre. The
layout moves every threshold the same way, by 1.6 to 6.4 mV, except channel B
of comparator 1, by 14.4 mV.

Density and antenna rules were not run, and neither were the other benches
on the extracted array, the other corners or mismatch samples.

## Open items

- The decision time at ss_hot is 1.199 ns against 1.2, with no margin. The
  channel routing leaves 15 to 24 fF on each regenerating and reset node (XN,
  LN, CK, NCK), where a compact latch with its own metal1 and metal2 wiring
  would have a few fF.
- At ss_hot the reset outlasts the testbench's window, so the row
  cmp_decision_time is not measured on the extracted array. The reset chain
  (NCK, CK, MR3 and MR4 onto LN and LP) carries the same wiring.
- The tap bus adds about 230 fF to each tap, 62 fF of it to each neighbouring
  tap, and the held-sample lines about 600 fF each, against the 30 fF a tap
  that the schematic estimated.
- Channel B of comparator 1 moves by 14.4 mV without mismatch. The cause is
  the unit's own wiring, which couples the two halves unequally (see below).
- The supply trunks are 0.26 um of metal4 for each unit, and current density
  was not checked.
- The EXTBlock step stays for as long as Magic leaves that layer out of rppd.

## Systematic offset of the unit

The unit is drawn mirror-symmetric, but its extracted coupling is not. Every
unit has the same capacitances, since it is one cell, and the largest
unequal pairs are these:

| coupling | one half | other half |
|---|---|---|
| clock to the latch nodes (ck to ln, ck to lp) | 1.71 fF | 2.29 fF |
| inverted clock to the latch nodes (nck to ln, nck to lp) | 1.96 fF | 1.39 fF |
| channel B tail to drain (tb1 to xnb, tb2 to xpb) | 4.03 fF | 3.16 fF |
| channel B compensation to drain (cmb to xnb, cmb to xpb) | 2.20 fF | 2.54 fF |
| channel A compensation to drain (cma to xna, cma to xpa) | 2.04 fF | 1.74 fF |

We traced it on cmp_offset without mismatch at tt, on units 1, 8 and 15 cut
out of the extracted array, with unit 1's couplings moved to ground on both
of their nets one group at a time (runs in build/s3/trace, ngspice on the
bench's deck with a changed copy of the cut netlist):

| unit 1's couplings moved to ground | 1A (mV) | 1B (mV) |
|---|---|---|
| none | -5.6 | -18.4 |
| every coupling between two of its own nets (129) | +5.6 | +4.0 |
| clock and inverted clock to the latch and drain nodes (10) | +5.6 | -7.2 |
| channel B's input stage among itself and to the drains (16) | -4.0 | -8.8 |
| channel A's input stage among itself and to the drains (18) | -5.6 | -18.4 |
| the latch nodes among themselves and to the outputs (16) | -0.8 | -13.6 |

The couplings of the trunks of the held inputs and of taps 1 and 15 to unit 1
moved 1B by 1.6 mV only. So the threshold errors come from the unequal
clock coupling onto the latch and from channel B's tail and compensation
wiring. The same capacitances sit in every unit, and they show most at
comparators 1 and 15, whose input pairs at 0.425 V have the least gm. The
fix is in the unit's routing (layout/cmp.tcl): the clock and inverted clock
must pass both latch nodes alike, and channel B's tail and compensation
straps must mirror each other. It has not been made.


## Next unit drawn (commit 2093078, not in the product yet)

The next comparator unit (Comparator, Next unit) is drawn in commit 2093078
by the same scripts, one unit for each position group (outer, middle,
centre) from a size table, with comparators 1 to 7 placed flipped so that
their port trunks give the swap of inputs, taps and outputs that the
schematic asks for. Each input pair is cross-quad, the halves are mirror
images, and each channel's drain nodes change tracks at the unit's centre
line so that their couplings within the channel are equal. That array's own
configuration ended SIGNOFF PASS in that commit's worktree (DRC, LVS, the
extraction, its row and its layout fault). The product still draws the unit
of this note, because the converter's benches have not run on the new one.

Figures of that run, from the extracted array (build/signoff/forswap_array
and lay5_tdec_ss_hot, lay5_offset of that worktree):

| figure | next unit, extracted | its schematic with 8 fF a node | drawn unit of the product, extracted |
|---|---|---|---|
| array area | 83,875 um2 (985.6 by 85.1 um) | | 52,952 um2 |
| wire on each latch node | 14.7 to 18.6 fF | 8 fF | 15 to 24 fF |
| wire on each drain node | 22 to 30 fF | 8 fF | 15 to 24 fF |
| fire-line and other-channel couplings, N against P | within 2.7% | | up to 41% apart |
| tdec_ns at ss_hot, comparator 15 | 0.993 | 0.641 | 1.1998 |
| tstep14_ns at ss_hot | 1.165 | 0.725 | 1.411 |
| treset_ns at ss_hot | 0.398 | 0.304 | 0.677 |
| energy_pj at ss_hot | 0.813 | 0.57 | 1.000 |
| threshold error without mismatch, comparator 8 | within 2.4 mV at every corner | | |
| threshold error without mismatch, comparator 1 channel B | -10.4 mV at tt, -12 mV at ff_cold | | -18.4 mV at tt, -29.6 mV at ff_cold |

The wire on the latch and drain nodes is two to four times the 8 fF budget:
the trunk-and-track routing of these scripts cannot reach it, and a denser
unit needs local metal1 and metal2 wiring and shared-diffusion fingers.
Density and antenna rules, mismatch samples, and every other bench on that
array were not run.
