# Layout

The comparator array (forswap_array) is drawn by short Magic Tcl scripts that
place the kit's generated devices one at a time and paint every wire
themselves. The ladder (forswap_ladder) stands at the left, and a row of
fifteen comparator units runs to its right between two dummy units. The units
come in the three position groups of the schematic (comparator 8, comparators
5 to 7 and 9 to 11, the outer eight), and comparators 1 to 7 are placed
flipped. The array is clean in DRC and matches its schematic in LVS, and the
two halves of every unit are mirror images. The wiring on each latch and drain
node is 15 to 30 fF, against a budget of 8 fF, see Results.

![forswap_array, ladder at the left, plates and metal5 hidden](array_layout.png)

## Running the scripts

From the project root, `make layout` writes build/layout/forswap_array.gds in
about twenty seconds. The unit and the ladder can be written alone:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/forswap_cmp.tcl </dev/null
```

layout/forswap_cmp.tcl draws the outer group's unit, whose sizes are the
schematic's defaults, under the schematic's name forswap_cmp. Magic in batch
waits at its prompt after a Tcl error, so the scripts catch every error and
exit with status 1.

Magic writes rppd without EXTBlock (111/0), and when the GDS is read back
without that layer Magic finds no resistor. The ladder and array scripts
therefore end by running layout/extblock.py through $PYTHON_EXE. It draws
EXTBlock as Magic's own output rule would, as the resistor's poly grown by
0.18 um, inside each unit cell (where Magic looks for it) and merged across
neighbours in the top cell.

| file | contents |
|---|---|
| layout/devices.tcl | drawing procedures: rect, patch, via_stack, pin, device_cell, place, place_flipped, device_row, row_with_dummies, dummy_pair |
| layout/ladder.tcl | the ladder's floorplan constants and the procedure ladder |
| layout/cmp.tcl | the position groups, the unit's rows and port trunks, and the procedure comparator, which draws one group's unit or the dummy |
| layout/forswap_ladder.tcl | writes build/layout/forswap_ladder.gds |
| layout/forswap_cmp.tcl | writes build/layout/forswap_cmp.gds |
| layout/forswap_array.tcl | draws the ladder, the three units and the dummy, places them, draws the buses and writes build/layout/forswap_array.gds |
| layout/extblock.py | adds EXTBlock to the rppd units |
| layout/snapshot.py | a PNG of a GDS through KLayout in batch |
| layout/wirecap.py | one comparator's latch and drain wiring and its couplings, N side against P side, from the extracted array |

## Comparator unit

Each unit holds the 64 devices of forswap_cmp in ten rows, with routing
channels between them. Every device is one finger in a generator cell of its
own, and a wide device is several fingers, which LVS merges back into the
schematic's device. Channel A stands in the lower half and channel B, its
mirror image top to bottom, in the upper half, with the NAND PMOS between
them.

| row | devices | faces |
|---|---|---|
| 0, 1 | channel A input pairs (MA1 to MA4) and firing-charge dummies (MCA1 to MCA4) | down, up |
| 2 | channel A tails, inverter NMOS (MKA2, MKA4), the NAND NMOS on LNA and LPA (MON1, MON3, MVN1, MVN2), latch NMOS | down |
| 3 | channel A inverter PMOS (MKA1, MKA3), reset PMOS, latch PMOS, equalizers | up |
| 4 | NAND PMOS on LNA and LPA (MOP1, MOP3, MVP1, MVP2) | down |
| 5 | NAND PMOS on LNB and LPB | up |
| 6, 7 | channel B as rows 3 and 2 | down, up |
| 8, 9 | channel B as rows 1 and 0 | down, up |

The input rows hold the group's own sizes, all in fingers of 4 um.

| group | comparators | input length | strong pair, each device | weak pair, each device | tails MTx1, MTx2 | dummies MCx1 and MCx2, MCx3 and MCx4 | fingers a row, pitch |
|---|---|---|---|---|---|---|---|
| outer | 1 to 4, 12 to 15 | 0.5 um | 2 | 8 | 2 x 2.5 um, 2 x 4 um | 2, 6 | 18, 1.7 um |
| middle | 5 to 7, 9 to 11 | 1 um | 2 | 4 | 2 x 3 um, 2 x 4 um | 2, 4 | 12, 2.2 um |
| centre | 8 | 1 um | 4 | 4 | 2 x 2 um, 2 x 2 um | 4, 4 | 16, 2.2 um |

Each input row also leaves one empty place on the centre line, which the
drain nodes use to change tracks (see below).

- A row that faces up has its gate contacts on top. Its gates go up into the
  channel above, its sources and drains down into the channel below, so each
  pair of rows shares one channel for their sources and drains.
- A terminal enters a channel from below on metal2 and from above on metal4.
  The channel's tracks are metal3 at 0.5 um pitch, and nets whose spans do not
  overlap share a track. Devices under 1 um (the 0.3 um VALID PMOS and the
  halves of the latch equalizer) take their vias beyond their active area.
- Each row's substrate or well tap is a strip in the channel that takes the
  row's sources and drains, and sources on VSS or VDD reach it on metal1. Rows
  3 to 6 share one NWell.
- A net met in more than one channel gets a metal4 trunk over the rows. The
  core rows stand at 1.4 um pitch so that a trunk can pass between two devices
  near its terminals.
- Every second finger of a device is turned, so neighbouring fingers face
  each other with the same net.
- Every port has a full-height metal4 trunk at the unit's edges. The fire
  lines and supplies have one on each side and every tap strip reaches both.

The two halves are mirror images about the vertical centre line. Every device
of the N side (XNx, LNx, CNx, DN) faces its partner of the P side, and the two
of a self-symmetric pair (a tail's two fingers) face each other. The drain
equalizer MEx2 stands on the centre line, and the latch equalizer is split
into two 0.5 um halves. Partners share one track wherever their spans allow,
so every net of neither side, a fire line above all, passes both at the same
distance. The VALID stack (MVN1 to MVN4) cannot be mirrored, and its devices
take mirrored places only.

Two crossings cannot be avoided, and we put them where no fire line runs:

- Each input pair stands cross-quad over two rows. The N-side fingers (MA1 on
  HxP and MA4 on RN) stand left in one row and right in the other, with the
  P-side fingers mirrored, so each pair's centroids coincide at the unit's
  centre. XNx and XPx therefore cross in the inputs' source and drain channel,
  on two tracks, and they change tracks at the centre line: each runs on one
  track left of it and on the other right of it. The link of the lower net is metal4 and that of the upper one metal2,
  in the empty place between the input fingers. Each side of either node then
  has the same neighbours, and the tails couple to both alike.
- The latch is cross-coupled. The trunks of LNx and DP stand right and those
  of XNx, CNx and LPx left, so that LNx and LPx cross only in the source and
  drain channel of the latch rows and share one track in both gate channels,
  where the fire line runs. Here they keep their two tracks, because the
  latch rows leave no room on the centre line.

| unit port | trunk x (um from the unit's left edge) |
|---|---|
| CKA, VSS, CKB, VDD, HAP, RP, HBP, DN | 0.5, 1.1, 1.7, 2.3, 2.9, 3.5, 4.1, 4.7 |
| CKA, VSS, CKB, VDD, HAN, RN, HBN, DP | 50.3, 49.7, 49.1, 48.5, 47.9, 47.3, 46.7, 46.1 |

Each port stands at the mirror image of the port it is swapped with, so a
flipped unit on the array's buses takes HAN on its HAP port, RN on its RP port
and gives DN on its DP port, as comparators 1 to 7 of the schematic do.

The dummy unit (forswap_cmp_dummy) places the outer group's devices, with the
gate, source and drain of each on one metal1 piece tied to its row's tap, and
every tap on VSS, NWell included. LVS drops its devices as shorted.

## Array floorplan

- The ladder stands at the origin. The units stand at 50.8 um pitch from
  x = 122 um, dummy first, so comparator k's unit spans 122 + 50.8 k to
  172.8 + 50.8 k um and the row ends with the second dummy at 985.6 um.
  Comparators 1 to 7 are mirrored about their unit's own centre.
- The tap bus is metal5. Each ladder track rises from metal3 through a stack at
  x = 119 um and runs at its own height (y = 10.0 + 0.8 (k - 1) um, 0.3 um wide)
  the length of the row. Comparator k has a Via4 from t(k) onto the trunk at
  the RP place and from t(16-k) onto the trunk at the RN place, which in a
  flipped unit are its RN and RP trunks.
- The held samples (HAP, HAN, HBP, HBN) are metal5 lines 0.4 um wide at
  y = 24 to 27 um. VSS and VDD are metal5 straps 2 um wide at y = 32 and
  36 um, with three Via4 on each of a unit's two trunks. VSS runs on into the
  ladder's bottom plates, and the dummy units hang on VSS alone.
- The fire lines and decisions of each comparator stay on its unit's trunks
  and are pinned at the bottom edge. VALID stays inside each unit.

| port | layer | place (um from the lower left corner) |
|---|---|---|
| CKAk, CKBk, DNk, DPk | Metal4 | bottom edge, x = 122 + 50.8 k + 0.5, 1.7, 4.7 and 46.1 |
| HAP, HAN, HBP, HBN | Metal5 | right edge, y = 24, 25, 26, 27 |
| VSS, VDD | Metal5 | right edge, y = 32 and 36 |
| VREFP | Metal2 | bottom edge, x = 48.68 |
| VREFN, EN | Metal2 | left edge, y = 7.05 and 8.65 |

## Ladder floorplan

The devices are the schematic's: sixteen rppd units of 2 x 3.59 um (500 ohm
each), the power-down switch of 40/0.13 um, and cap_cmim of 18 x 18 um from
each tap to VSS, one on T2 to T14 and three on T1 and T15.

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
- A fourth row holds the two extra capacitors of T1 (columns 1 and 2) and of
  T15 (columns 4 and 5). Their top plates are joined on TopMetal1 to each
  other and to the tap's own capacitor below it. The first column runs
  downward, with T1 at its top, so that T1 lies under its extra row. The
  fourth row stays within the height of the comparator row, so the array's
  area does not change.
- Each tap rises on metal2 to its own metal3 track (0.4 um wide, 0.8 um
  pitch), and the fifteen tracks run to the right edge, where the tap bus
  starts. A metal4 riser takes each track to a Via4 and TopVia1 stack in the
  4.4 um gap right of its capacitor, and a TopMetal1 strap joins the stack to
  the top plate.

## Results

Every check below comes from `signoff run signoff/forswap_array.toml`, run
folder build/signoff/unit_array, which ended SIGNOFF PASS. The wiring
figures are read from that run's extracted netlist (capacitance only) by
`python3 layout/wirecap.py build/signoff/unit_array/netlists/forswap_array.spice K`.

| check | result |
|---|---|
| DRC | 0 violations in the kit's KLayout decks (main deck front and back end, maximal deck), one thread |
| LVS | 992 devices and 69 ports match uniquely. The dummy units and dummy resistors are dropped as shorted |
| fault array_tap_off_by_one | caught by LVS |
| extracted devices | 1998 MOS, each finger a device of its own, 252 of them dummies with every terminal on one net |
| area | 83875 um2 (985.6 x 85.1 um), forswap_array.area_um2, with units of 50.8 x 85.1 um |
| wiring | 10625 fF in the array, forswap_array.wiring_fF |
| cmp_decision_time, ss_hot | 0.993 ns (at most 1.2) |

Wiring on each latch and drain node of one unit of each group, extracted,
node to everything. A flipped unit carries exactly the values of its group
(comparator 1 those of comparator 15).

| node | comparator 15, outer (fF) | comparator 10, middle (fF) | comparator 8, centre (fF) |
|---|---|---|---|
| XNA, XPA | 30.0, 30.2 | 27.7, 28.0 | 25.7, 25.7 |
| XNB, XPB | 28.2, 28.3 | 22.1, 22.1 | 28.4, 28.3 |
| LNA, LPA | 15.1, 14.7 | 15.2, 14.8 | 15.7, 15.2 |
| LNB, LPB | 18.6, 17.0 | 18.6, 17.0 | 18.6, 17.0 |

Couplings from a fire line or from the other channel onto the latch and drain
nodes, N side against P side, extracted. Every one of at least 0.05 fF is
listed, and no other unit's fire line reaches 0.01 fF. For the held inputs of
the other channel, the same net is compared on both sides.

| comparator | coupling | N side, fF | P side, fF | difference |
|---|---|---|---|---|
| 15 | CKA to XNA, CKA to XPA | 1.01 | 1.01 | -0.2% |
| 15 | CKB to XNB, CKB to XPB | 0.60 | 0.60 | +0.0% |
| 15 | CKB to LNB, CKB to LPB | 0.56 | 0.57 | -1.6% |
| 15 | CKA to LNA, CKA to LPA | 0.36 | 0.36 | -0.1% |
| 15 | HBN to XNA, HBN to XPA | 0.10 | 0.10 | +0.0% |
| 15 | HBN to LNA, HBN to LPA | 0.06 | 0.06 | +2.6% |
| 15 | HBP to XNA, HBP to XPA | 0.05 | 0.05 | +0.8% |
| 10 | CKB to XNB, CKB to XPB | 1.07 | 1.07 | +0.0% |
| 10 | CKA to XNA, CKA to XPA | 0.72 | 0.71 | +1.7% |
| 10 | CKB to LNB, CKB to LPB | 0.56 | 0.57 | -1.7% |
| 10 | CKA to LNA, CKA to LPA | 0.36 | 0.36 | -0.1% |
| 10 | HBN to XNA, HBN to XPA | 0.09 | 0.09 | +0.0% |
| 10 | HBN to LNA, HBN to LPA | 0.06 | 0.06 | +2.6% |
| 8 | CKA to XNA, CKA to XPA | 0.99 | 0.99 | -0.2% |
| 8 | CKB to XNB, CKB to XPB | 0.92 | 0.92 | +0.0% |
| 8 | CKB to LNB, CKB to LPB | 0.56 | 0.57 | -1.6% |
| 8 | CKA to LNA, CKA to LPA | 0.36 | 0.36 | -0.1% |
| 8 | HBN to XNA, HBN to XPA | 0.10 | 0.10 | +0.0% |
| 8 | HBP to XNA, HBP to XPA | 0.06 | 0.06 | +0.0% |
| 8 | HBN to LNA, HBN to LPA | 0.05 | 0.05 | +2.7% |

Couplings of at least 1 fF within comparator 15, extracted. An input gate
is compared with the gate that faces it (HAN with RN), and a tap with the
port it reaches (t1 is RN here).

| coupling | N side, fF | P side, fF | difference |
|---|---|---|---|
| TB2 to XNB, TB2 to XPB | 6.57 | 6.49 | +1.3% |
| TA2 to XNA, TA2 to XPA | 5.28 | 5.27 | +0.1% |
| LNB to LPB | 4.78 | | |
| XNA to XPA | 4.72 | | |
| LNA to LPA | 4.52 | | |
| XNB to XPB | 4.42 | | |
| CNA to XNA, CPA to XPA | 3.75 | 3.75 | +0.0% |
| VS2 to XNB, VS2 to XPB | 3.23 | 3.34 | -3.1% |
| VSS to XNA, VSS to XPA | 3.16 | 3.14 | +0.6% |
| DPS to LNB, DNS to LPB | 3.15 | 3.15 | -0.1% |
| TB1 to XNB, TB1 to XPB | 2.67 | 2.58 | +3.2% |
| VSS to XNB, VSS to XPB | 2.55 | 2.58 | -1.2% |
| VDD to LNA, VDD to LPA | 2.46 | 2.46 | -0.2% |
| VDD to LNB, VDD to LPB | 2.19 | 2.19 | -0.0% |
| RN to XNA, HAN to XPA | 1.86 | 1.69 | +9.3% |
| VS2 to XNA, VS2 to XPA | 1.69 | 1.67 | +1.4% |
| VSS to LNB, VSS to LPB | 1.48 | 1.65 | -10.5% |
| VSS to LNA, VSS to LPA | 1.58 | 1.59 | -0.5% |
| VALID to LNA, VALID to LPA | 1.46 | 0.71 | +51.6% |
| TA1 to XNA, TA1 to XPA | 1.39 | 1.46 | -4.9% |
| RN to XNB, HBN to XPB | 1.46 | 1.41 | +3.6% |
| CNB to XNB, CPB to XPB | 1.36 | 1.37 | -1.1% |
| LNB to XNB, LPB to XPB | 1.35 | 1.29 | +4.7% |
| VDD to XNA, VDD to XPA | 1.34 | 1.34 | +0.0% |
| HBN to XNB, RN to XPB | 0.96 | 1.30 | -25.9% |
| VS2 to LNB, VS2 to LPB | 1.28 | 0.12 | +90.6% |
| HAN to XNA, RN to XPA | 0.73 | 1.13 | -35.5% |
| TB2 to LNB, TB2 to LPB | 1.10 | 0.14 | +87.2% |
| VDD to XNB, VDD to XPB | 1.06 | 1.06 | -0.0% |
| DNS to LNA, DPS to LPA | 0.95 | 1.03 | -7.9% |
| CKA to XNA, CKA to XPA | 1.01 | 1.01 | -0.2% |

Comparator 15 in benches/cmp_tdec.sp at ss_hot, schematic with 8 fF on each
latch and drain node (run build/signoff/c1c_tdec_ss_hot, in the comparator's
notes) against the extracted array:

| figure | schematic | extracted, forswap_array.toml | extracted, forswap.toml | limit |
|---|---|---|---|---|
| tdec_ns | 0.641 | 0.993 | 0.993 | 1.2 |
| tstep14_ns | 0.725 | 1.165 | 1.165 | 0.7 (forswap.toml) |
| treset_ns | 0.304 | 0.398 | 0.398 | |
| energy_pj | 0.57 | 0.813 | 0.813 | |

The extracted runs are build/signoff/unit_array (the sign-off run above)
and build/signoff/unit_tdec_ss_hot (`signoff sim signoff/forswap.toml cmp_tdec
--corner ss_hot --out build/signoff/unit_tdec_ss_hot`). The other corners and
benches are in the Comparator note, Extracted array.

Systematic threshold error of the extracted array without mismatch,
benches/cmp_offset.sp at the held common mode of 0.6 V, the nominal run of
each corner's cmp_offset (runs build/signoff/unit_offset_C, `signoff sim
signoff/forswap.toml cmp_offset --corner C --samples 30`). The bench brackets
each trip point within 1.6 mV and prints the centre.

| corner | A 15 (mV) | A 1 (mV) | A 8 (mV) | B 15 (mV) | B 1 (mV) | B 8 (mV) |
|---|---|---|---|---|---|---|
| tt | 7.2 | -0.8 | 0.8 | 4.0 | -10.4 | -2.4 |
| ss_hot | -0.8 | 5.6 | 0.8 | -2.4 | -0.8 | 0.8 |
| ss_cold | -8.8 | 8.8 | 0.8 | -5.6 | 7.2 | -0.8 |
| ff_cold | 8.8 | -0.8 | 0.8 | 5.6 | -12.0 | -2.4 |

With three capacitors on t1 and t15 (runs build/signoff/cap_offset_C, same
command with no samples):

| corner | A 15 (mV) | A 1 (mV) | A 8 (mV) | B 15 (mV) | B 1 (mV) | B 8 (mV) |
|---|---|---|---|---|---|---|
| tt | 2.4 | 2.4 | 0.8 | 0.8 | -4.0 | -2.4 |
| ss_hot | -4.0 | 7.2 | 0.8 | -5.6 | 4.0 | 0.8 |
| ss_cold | -8.8 | 8.8 | 0.8 | -7.2 | 7.2 | -0.8 |
| ff_cold | 4.0 | 2.4 | 0.8 | 0.8 | -5.6 | -2.4 |

The array's own sign-off passed with the extra capacitors (DRC, LVS and
cmp_tdec at ss_hot, `signoff run signoff/forswap_array.toml`), and its area
did not change (83875 um2).

On the schematic the means of the mismatch samples were within 7 mV at every
corner (runs build/signoff/c1c_offset_C, in the comparator's notes, over 10
samples each). The extracted thresholds of comparator 8 stay within 2 mV of
those means, and the outer comparators differ from them by up to 6.6 mV
(channel B of comparator 1 at ff_cold). The drawn unit of the previous
commit, whose drain nodes did not yet change tracks, left comparator 8 of
channel A 4 mV low at every corner (runs build/signoff/lay4_offset_tt and
build/signoff/lay4_offset_corners).

Density and antenna rules were not run, and neither were the whole-converter
benches on this array.

## Open items

- The wiring on each latch and drain node is 15 to 30 fF, against the budget
  of 8 fF. At ss_hot the 14 mV step takes 1.165 ns on the extracted array,
  over the 0.7 ns limit of cmp_search_step_ss_hot, and the decision takes
  0.993 ns, over the 0.8 ns budget of the design review (third round, D2).
  The failure notes give what was measured and what the next unit needs.
- The latch nodes cross on two tracks in the latch rows' source and drain
  channel, so the nets on the neighbouring tracks couple to one side more
  than the other: TB2 1.10 against 0.14 fF and VS2 1.28 against 0.12 fF onto
  LNB and LPB, VALID 1.46 against 0.71 fF onto LNA and LPA (comparator 15).
  The totals of LNB and LPB differ by 1.5 fF. The fire lines and the other
  channel are not among them. Changing tracks at the centre line, as the
  drain nodes do, needs an empty place there in both latch rows, so the drain
  equalizer would have to be split like the latch equalizer.
- The tap bus carries 290 to 385 fF a tap and the held-sample lines 756 to
  821 fF each, since the row is 986 um long.
- The supply trunks are 0.26 um of metal4 on each side of a unit, and current
  density was not checked.
- The EXTBlock step stays for as long as Magic leaves that layer out of rppd.

## Previous unit

The unit of commit 7612fbf shared one latch between the two channels and was
drawn as one cell for all fifteen places. Its array took 52,952 um2 (615.0 by
86.1 um) and carried 15 to 24 fF on each latch and drain node. On its
extracted array comparator 15 decided at 5 mV in 1.199 ns at ss_hot (run
layout_tdec_ss_hot) and reset in 0.677 ns (run tdec_ss_hot of commit
0c8683d), and channel B of comparator 1 sat 18.4 mV off at tt and 29.6 mV at
ff_cold without mismatch (runs off_nom_tt and off_nom_ff_cold of the same
commit), because its halves were coupled unequally. The present unit's
figures above replace those.
