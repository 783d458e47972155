# FLOORPLAN (um)

set ladder_y 5.0                ;# resistor row and switch centre line
set unit_pitch 2.48             ;# 2 um rppd and the generator's 0.48 um spacing
set first_unit 9.0
set pad_offset 2.245            ;# unit centre to the middle of its end strap
set switch_x 3.5
set finger_pitch 0.51           ;# the generator's source and drain columns
set track_y 10.0                ;# first tap track
set track_pitch 0.8
set plate 19.2                  ;# cap_cmim 18 um and 0.6 um of metal5 each side
set cap_pitch_x 23.6            ;# plate and a gap for three top-plate stacks
set cap_pitch_y 19.4            ;# top plates 1.64 um apart
set cap_columns 5
set cap_rows 3                  ;# one capacitor a tap
set extra_row 3                 ;# two more each on t1 and t15
set extra_columns {0 1 4 3}     ;# t1's column and its neighbour, then t15's

# Column and row of tap k's own capacitor. Column 0 runs downward, so t1, like
# t15, sits right under the extra row.
proc cap_slot {k} {
    global cap_rows
    set column [expr {($k - 1) / $cap_rows}]
    set row [expr {($k - 1) % $cap_rows}]
    if {$column == 0} {
        set row [expr {$cap_rows - 1 - $row}]
    }
    return [list $column $row]
}

proc ladder {} {
    global ladder_y unit_pitch first_unit pad_offset switch_x finger_pitch track_y track_pitch
    global plate cap_pitch_x cap_pitch_y cap_columns cap_rows extra_row extra_columns

    cellname create forswap_ladder
    load forswap_ladder
    box values 0 0 0 0
    set y $ladder_y
    set right [expr {$cap_columns * $cap_pitch_x}]
    set top [expr {($extra_row + 1) * $cap_pitch_y}]

    # DEVICES
    # Magic's bar contacts break CntB.h1, so the units get rows of contacts.
    # The generator's guard ring sits too close to the gate ends (pSD.j), so the switch gets its own taps.
    set unit [device_cell rppd w 2 l 3.59 bar 0 guard 0 vias 0 doports 0]
    set switch [device_cell sg13_lv_nmos w 5 l 0.13 nf 8 viasrc 0 viadrn 0 viagate 0 \
        topc 1 botc 0 conn_gates 1 guard 0 doports 0]
    set capacitor [device_cell cap_cmim w 18 l 18]

    set xs [row_with_dummies $unit 16 $first_unit $y $unit_pitch]
    place $switch $switch_x $y
    for {set k 1} {$k <= 15} {incr k} {
        lassign [cap_slot $k] column row
        place $capacitor [expr {$column * $cap_pitch_x + $plate / 2}] [expr {$row * $cap_pitch_y + $plate / 2}]
    }

    # The outer taps carry three capacitors each, because comparators 1 and 15
    # fire on both of them at once and their kicks moved each other's threshold.
    foreach column $extra_columns {
        place $capacitor [expr {$column * $cap_pitch_x + $plate / 2}] [expr {$extra_row * $cap_pitch_y + $plate / 2}]
    }

    # STRING
    # Unit k runs from tap k-1 to tap k, turning at alternate ends.
    set pad_top [expr {$y + $pad_offset}]
    set pad_bottom [expr {$y - $pad_offset}]
    for {set k 1} {$k <= 16} {incr k} {
        set x [lindex $xs $k]
        set near [expr {$k % 2 ? $pad_bottom : $pad_top}]
        set far [expr {$k % 2 ? $pad_top : $pad_bottom}]
        patch metal1 $x $near 1.96 0.5
        patch metal1 $x $far 1.96 0.5
        if {$k < 16} {
            rect metal1 $x [expr {$far - 0.25}] [lindex $xs [expr {$k + 1}]] [expr {$far + 0.25}]
        }
    }
    dummy_pair [lindex $xs 0] [lindex $xs end] $y 0.98 2.495

    # SWITCH
    # Drains on the even columns go to tap 0, sources on the odd ones to VREFN.
    for {set column -4} {$column <= 4} {incr column} {
        set x [expr {$switch_x + $column * $finger_pitch}]
        if {$column % 2} {
            patch via1 $x [expr {$y + 2.05}] 0.3 0.4
        } else {
            patch via1 $x [expr {$y - 2.25}] 0.3 0.4
        }
    }
    set first [lindex $xs 1]
    rect metal2 [expr {$switch_x - 2.3}] [expr {$y - 2.45}] [expr {$first + 0.3}] [expr {$y - 2.05}]
    patch via1 $first $pad_bottom 0.4 0.4
    rect metal2 0 [expr {$y + 1.85}] [expr {$switch_x + 1.8}] [expr {$y + 2.25}]
    rect metal1 [expr {$switch_x - 0.3}] [expr {$y + 2.545}] [expr {$switch_x + 0.3}] [expr {$y + 3.9}]
    patch via1 $switch_x [expr {$y + 3.65}] 0.4 0.4
    rect metal2 0 [expr {$y + 3.45}] [expr {$switch_x + 0.3}] [expr {$y + 3.85}]

    # GROUND
    # The switch's taps, the end dummies and every bottom plate meet on metal5.
    foreach x [list [expr {$switch_x - 3.1}] [expr {$switch_x + 3.1}]] {
        patch psd $x $y 0.6 5.2
        patch psc $x $y 0.3 5.0
        patch metal1 $x $y 0.4 5.2
    }
    rect metal1 [expr {$switch_x + 3.1}] [expr {$y - 0.25}] [lindex $xs 0] [expr {$y + 0.25}]
    rect metal1 0.1 [expr {$y - 1.3}] [expr {$switch_x - 2.9}] [expr {$y - 0.5}]
    via_stack 0.5 [expr {$y - 0.9}] metal1 metal5
    via_stack [lindex $xs end] $y metal1 metal5
    for {set column 0} {$column < $cap_columns} {incr column} {
        set left [expr {$column * $cap_pitch_x}]
        rect metal5 $left 0 [expr {$left + $plate}] $top
        if {$column < $cap_columns - 1} {
            for {set row 1} {$row <= $extra_row} {incr row} {
                rect metal5 [expr {$left + $plate - 0.2}] [expr {$row * $cap_pitch_y - 0.5}] \
                    [expr {$left + $cap_pitch_x + 0.2}] [expr {$row * $cap_pitch_y + 0.5}]
            }
        }
    }

    # TAPS
    # Tap k rises on metal2 to its own metal3 track, which runs to its pin at the right edge.
    # A metal4 riser takes the track to its capacitor's top plate through a stack in the gap right of the plate.
    for {set k 1} {$k <= 15} {incr k} {
        set x [expr {([lindex $xs $k] + [lindex $xs [expr {$k + 1}]]) / 2.0}]
        set strap [expr {$k % 2 ? $pad_top : $pad_bottom}]
        set track [expr {$track_y + ($k - 1) * $track_pitch}]
        patch via1 $x $strap 0.4 0.4
        rect metal2 [expr {$x - 0.2}] [expr {$strap - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
        patch via2 $x $track 0.4 0.4
        rect metal3 [expr {$x - 0.2}] [expr {$track - 0.2}] $right [expr {$track + 0.2}]

        lassign [cap_slot $k] column row
        set riser [expr {$column * $cap_pitch_x + $plate + 1.2 + 0.7 * $row}]
        set centre [expr {$row * $cap_pitch_y + $plate / 2}]
        patch via3 $riser $track 0.4 0.4
        rect metal4 [expr {$riser - 0.2}] [expr {min($track, $centre) - 0.2}] [expr {$riser + 0.2}] [expr {max($track, $centre) + 0.2}]
        patch via4 $riser $centre 0.4 0.4
        patch via5 $riser $centre 1.26 1.26
        rect metal6 [expr {$column * $cap_pitch_x + $plate - 2.2}] [expr {$centre - 0.82}] [expr {$riser + 0.82}] [expr {$centre + 0.82}]
        pin T$k metal3 [expr {$right - 0.2}] $track
    }

    # EXTRA CAPACITORS
    # Top plates joined on metal6, across the gap to the neighbour in the row
    # and down to the tap's own capacitor.
    set extra_centre [expr {$extra_row * $cap_pitch_y + $plate / 2}]
    set own_centre [expr {($cap_rows - 1) * $cap_pitch_y + $plate / 2}]
    foreach {own other} $extra_columns {
        set x_own [expr {$own * $cap_pitch_x + $plate / 2}]
        set x_other [expr {$other * $cap_pitch_x + $plate / 2}]
        rect metal6 [expr {min($x_own, $x_other)}] [expr {$extra_centre - 2.0}] \
            [expr {max($x_own, $x_other)}] [expr {$extra_centre + 2.0}]
        rect metal6 [expr {$x_own - 2.0}] $own_centre [expr {$x_own + 2.0}] $extra_centre
    }

    # PORTS
    set last [lindex $xs 16]
    patch via1 $last $pad_bottom 0.4 0.4
    rect metal2 [expr {$last - 0.2}] 0 [expr {$last + 0.2}] [expr {$pad_bottom + 0.2}]
    pin VREFP metal2 $last 0.2
    pin VREFN metal2 0.2 [expr {$y + 2.05}]
    pin EN metal2 0.2 [expr {$y + 3.65}]
    pin VSS metal5 0.5 0.5
}
