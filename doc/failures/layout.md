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

## Stack pads under the minimum metal2 and metal3 area (M2.d, M3.d)

The first DRC of forswap_cmp gave 176 violations each of M2.d and M3.d
(0.144 um2).

**Cause.** The stacks at the ends of the contact columns had pads of
0.2 x 0.3 um on every metal, 0.06 um2.

**Fix.** The metal2 and metal3 pads run 0.72 um along the contact column. They
stay 0.2 um wide, so the source and drain stacks of a 0.13 um device keep
0.31 um between them.

## Ladder redrawn at the unit's track pitch inside the array (M3.b, M4.b, M5.b)

The first DRC of forswap_array gave 14 violations each of M3.b and M4.b and 56
of M5.b along the ladder's tap tracks, which had passed in forswap_ladder
alone.

**Cause.** The unit's script set a global track_pitch of 0.5 um after the
ladder's script had set its own of 0.8 um, and the array drew the ladder after
reading both, so the ladder's tracks came out 0.1 um apart.

**Fix.** The unit's floorplan constants carry the prefix cmp_.

## Via4 0.21 um apart on the supply trunks (V4.b)

The same run gave 128 violations of V4.b (0.22 um).

**Cause.** Each unit's trunk took five Via4 at 0.4 um pitch under a supply
strap.

**Fix.** Three Via4 at 0.5 um pitch.

## No decision at positive overdrive in the extracted array

In the first floorplan the trunks of all inner nets stood at the unit's right
edge, and every port's at the left. On the extracted array, benches/cmp_tdec.sp
gave no tdec_ns at tt or ss_hot, because DP15 never rose at +5 or +14 mV from
the trip point. The same bench on the schematic gave 0.550 ns at tt.

**Cause.** Partner nodes carried different wiring: TA1 53 fF and TA2 32 fF,
XNA 46 and XPA 39, LN 47 and LP 43. A second floorplan, mirror-symmetric but
with CK, NCK, CMA and CMB on trunks of one side only, still decided DN at
+50 mV above the threshold and DP only at +105 mV. A probe run at tt showed LN
kicked 58 mV above LP when the unit fired.

**Fix.** The unit is mirror-symmetric, and every switching net that belongs to
neither side has its trunks on both sides or on the centre line. The probe
then decided DP at +50 mV and DN at -50 mV.

## Regenerating nodes loaded by supply tracks

The symmetric floorplan with trunks at the edges gave tdec_ns 0.834 at tt and
1.418 at ss_hot on the extracted array, against 0.550 and 0.896 on the
schematic and the limit of 1.2 ns at ss_hot. Its systematic offset at tt was
20 to 36 mV on all six comparators of benches/cmp_offset.sp, against -0.8 to
10.4 mV on the schematic.

**Cause.** Every supply source took a via stack and a track, so VDD, VSS and
NCK ran the whole width of the latch channels, next to LN, LP, XN and XP. LN
had 24 fF of wiring, 6 fF of it to NCK and 6 fF to VDD.

**Fix.** Supply sources reach their row's tap strip on metal1, the strip lies
in the channel beside the row, and inner trunks stand over the rows near
their terminals. CKA and CKB, which had run side by side the full height of
the unit with 33 fF between them, have a supply trunk between them, and the
second trunk of each spans its channels only. LN fell to 15 fF and XN to
20 fF, and tdec_ns to 0.730 at tt and 1.199 at ss_hot.

## Reset outlasts the testbench's window at ss_hot

On the first drawn unit at ss_hot, no output of benches/cmp_tdec.sp fell
within the 0.43 ns between the fire line's fall and the next read, so tclear
found nothing and signoff voided the run. At tt the reset took 0.410 ns,
against 0.239 on the schematic.

**Cause.** NCK and CK carried 21 and 24 fF of wiring, and LN and LP 15 fF each,
which the 1 um reset PMOS MR3 and MR4 had to charge.

**Fix.** The comparator was redesigned with one StrongARM latch a channel and
reset devices on the fire lines, and the unit was redrawn for it. The reset
of the redrawn unit is measured, 0.398 ns at ss_hot on the extracted array
(run build/signoff/unit_array).

## Inner trunks that never settled

The first script for the new unit stopped with "the inner trunks do not
settle" for every group.

**Cause.** Trunks and tracks were placed in turn until the trunks stayed put.
A track lengthened to its trunk changed the lanes of its channel, the new
lanes moved the trunk, and the two placements took turns.

**Fix.** Each track keeps room for every place its trunk has taken in earlier
passes, so the lanes only grow and the trunks settle in two or three passes.
The tracks are then drawn to the trunks kept, within the room they were given.

## Vias of the 0.3 um NAND PMOS (M1.b, M1.d, M2.b, V1.b, V1.c, V1.c1)

The first DRC of the new array gave several hundred violations of the metal1,
metal2 and Via1 rules along the NAND PMOS row and the latch equalizers.

**Cause.** The source and drain vias of every device stood 0.125 um inside the
end of its active area. On the 0.3 um VALID PMOS and the 0.5 um equalizer
halves that is next to the gate contact, and the metal2 pad of the via stack,
which runs 0.57 um along the contact column, reached past the device into the
gate's metal2.

**Fix.** Devices under 1 um take their vias 0.2 um beyond their active area, on
a metal1 strap as wide as the generator's contact pad (0.26 um), and on a row
that faces up the pads run away from the device.

## Metal4 corner of a crossing pair's trunk (M4.b)

The next DRC gave 2 violations of M4.b in comparator 8, where the trunk of XPB
ended 0.2 um diagonally from a terminal's metal4 riser.

**Cause.** The partners of a crossing pair lie on different tracks, but the
trunk of the second partner was checked over the height of the first one's
tracks.

**Fix.** Each trunk is checked over its own net's tracks.

## Corner pads under the minimum metal3 area (M3.d)

Spacing the core rows at 1.4 um gave 46 violations of M3.d (0.144 um2).

**Cause.** Some trunks now stood exactly above their only terminal in a
channel, and the track there shrank to a 0.3 x 0.2 um pad.

**Fix.** A track shorter than 0.42 um is drawn as a pad 0.38 um square, which
still clears the tracks of the neighbouring lanes by 0.21 um.

## Latch and drain wiring over its 8 fF budget (open)

The redrawn unit carries 14.7 to 18.6 fF of wiring on each latch node and 22
to 30 fF on each drain node (extracted, run build/signoff/unit_array),
against 8 fF. At ss_hot the extracted array decides comparator 15 in 0.993 ns
and takes 1.165 ns for the 14 mV step, against 0.641 and 0.725 ns on the
schematic with 8 fF a node (run build/signoff/c1c_tdec_ss_hot).

**Cause.** The channel routing. Every terminal climbs a via stack to a metal3
track, tracks run at 0.5 um pitch beside other nets' tracks, and a net met in
several channels adds a metal4 trunk over the rows. The drain nodes also
carry their input fingers' contact columns (a 4 um finger's column has about
0.4 fF to its source column) and cross each other in the inputs' channel. We
measured each change on the extracted array (`signoff extract
signoff/forswap_array.toml forswap_array`, whose build/extracted/ each run
overwrote), node to everything, in comparator 10:

| change | XNA (fF) | LNA (fF) |
|---|---|---|
| first script, NAND NMOS in a row of their own | 26.0 | 20.6 |
| NAND NMOS beside their own channel's latch | 28.9 | 18.7 |
| core rows at 1.4 um, trunks near their terminals | 21.5 | 16.0 |
| every second finger turned | 20.5 | 16.0 |
| drain nodes change tracks at the centre line (see below) | 27.7 | 15.2 |

Tracks at 0.8 um pitch instead of 0.5 took only 5% off, and 8 um input
fingers in the outer group took nothing off XNA, so neither was kept.

**Fix.** Not made. The latch and its reset need local metal1 and metal2 wiring
and fingers that share their diffusion, outside the channel router, and the
inputs need multi-finger devices with shared drains.

## Drain nodes coupled unequally to their own tails

With the mirrored unit, every coupling from a fire line or the other channel
matched within 3%, but within a channel the weak pair's tail coupled 1.42 fF
onto XNA and 2.87 fF onto XPA in comparator 10, and 3.9 against 6.1 fF in
comparator 15 (extracted). Comparator 8, whose schematic threshold sits within
1.1 mV of ideal, sat 4 mV low on channel A at every corner (runs
build/signoff/lay4_offset_tt and build/signoff/lay4_offset_corners).

**Cause.** The cross-quad input pairs make XNx and XPx cross in the inputs'
source and drain channel, so they lay on two tracks there, and the tail's
track lay beside only one of them.

**Fix.** The input rows leave an empty place on the centre line, and there
the two drain nodes change tracks, so each side of either has the same
neighbours. The tail then coupled 7.20 and 7.19 fF in comparator 10. The
totals grew, because the wider rows moved the tails' trunks outward and their
tracks now run beside both drain nodes for the whole width (XNA 27.7 fF
against 20.5 fF in comparator 10). Comparator 8 then sat within 0.8 mV of
ideal on channel A at every corner (run build/signoff/lay5_offset), and the
decision time of comparator 15 stayed within 2 ps. The latch nodes still
cross on two tracks.

We also tried the same change on the latch nodes, with both equalizers split
and an empty place on the centre line of both latch rows. Every coupling onto
LNx and LPx then matched within 4% except the VALID stack's, but each latch
node grew from 15 to 21 fF, comparator 15 decided in 1.071 ns against 0.993 ns
at ss_hot (run build/signoff/lay6_tdec_ss_hot), and the largest threshold
error without mismatch fell only from 12 to 10.4 mV (run
build/signoff/lay6_offset). We kept the latch on two tracks.
