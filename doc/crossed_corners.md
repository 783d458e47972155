# Crossed corners

The locked corners pair slow devices with low supply and fast devices with
high supply. We also ran each block's shortest bench once, outside CI, at the
crossings that the specification's ranges allow. The corners were set up in
a scratch configuration with the same references and input common mode as the
locked ones; the passives follow the devices (wcs with ss, bcs with ff) except
in the two tt rows.

| name | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| ff_hot_lv | ff | 1.08 V | 85 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

Every figure is from the schematic, with `signoff sim` of the named bench at
the named corner, at commit cd30d9e for the ready logic and one commit before
it for the track-and-hold, whose schematic did not change.

| block, bench | figure | limit or budget | ss_cold_hv | ff_hot_lv | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|
| forswap_th, th_pedestal | ped_diff_mv | 3 | 1.82 | 1.30 | 1.50 | 1.70 |
| | ped_cm_mv | 10 | 4.87 | 5.04 | 4.68 | 5.37 |
| | ron_ohm | 75 | 25.3 | 38.1 | 30.4 | 31.4 |
| forswap_ready and banks, ready_bench | failures | 0 | 0 | 0 | 0 | 0 |
| | gate_margin_ns | above 0 | 0.086 | 0.083 | 0.080 | 0.080 |
| | ck_to_fire_ns | | 0.554 | 0.605 | 0.591 | 0.591 |
| | done_to_idle_ns | | 0.958 | 1.034 | 1.013 | 1.013 |

Nothing failed at these crossings. The ready logic has no resistor or
capacitor of the kit, so its two tt rows are the same run twice.

Not run yet at the crossings: the comparator's benches (cmp_tdec, cmp_offset,
cmp_kick) and the ladder, which has no bench of its own and is simulated inside
the comparator benches. The comparator was still changing when these runs were
made, so they wait for its final design.
