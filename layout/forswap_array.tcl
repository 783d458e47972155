set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set gds $root/build/layout/forswap_array.gds

# FLOORPLAN (um)

set row_x 122.0                 ;# left dummy unit, right of the ladder and the tap stacks
set stack_x 119.0               ;# tap stacks, metal3 to metal5
set input_y {HAP 24.0 HAN 25.0 HBP 26.0 HBN 27.0}
set input_width 0.4
set supply_y {VSS 32.0 VDD 36.0}
set supply_width 2.0            ;# VSS clears the ladder's plate stacks at y = 29 and 48.4
set tap_width 0.3

# Magic stays at its prompt after an error in batch, so every error ends the run instead.
if {[catch {
    source $here/devices.tcl
    source $here/ladder.tcl
    source $here/cmp.tcl
    drc off
    ladder
    set unit_height 0
    foreach group {outer middle centre} {
        set unit_height [expr {max($unit_height, [comparator forswap_cmp_$group $group])}]
    }
    set unit_width $cmp_width
    comparator forswap_cmp_dummy outer 1

    cellname create forswap_array
    load forswap_array
    box values 0 0 0 0
    place forswap_ladder 0 0

    # COMPARATOR ROW
    # Cells are placed by their lower left corner at the origin. Comparators 1 to 7 are
    # flipped, which swaps their inputs, taps and outputs.
    set right [expr {$row_x + 17 * $unit_width}]
    for {set k 0} {$k <= 16} {incr k} {
        set x($k) [expr {$row_x + $k * $unit_width}]
        set distance [expr {abs($k - 8)}]
        if {$k == 0 || $k == 16} {
            set unit forswap_cmp_dummy
        } elseif {$distance == 0} {
            set unit forswap_cmp_centre
        } elseif {$distance <= 3} {
            set unit forswap_cmp_middle
        } else {
            set unit forswap_cmp_outer
        }
        if {$k >= 1 && $k <= 7} {
            place_flipped $unit [expr {$x($k) + $unit_width}] 0
        } else {
            place $unit $x($k) 0
        }
    }

    # TAP BUS
    # Each ladder track rises to metal5 right of the ladder and runs the length of the row.
    # Comparator k takes t(k) on RP and t(16-k) on RN.
    set ladder_right [expr {$cap_columns * $cap_pitch_x}]
    for {set k 1} {$k <= 15} {incr k} {
        set tap_y($k) [expr {$track_y + ($k - 1) * $track_pitch}]
        rect metal3 [expr {$ladder_right - 0.2}] [expr {$tap_y($k) - 0.2}] [expr {$stack_x + 0.2}] [expr {$tap_y($k) + 0.2}]
        via_stack $stack_x $tap_y($k) metal3 metal5 0.2
        rect metal5 [expr {$stack_x - 0.2}] [expr {$tap_y($k) - $tap_width / 2}] $right [expr {$tap_y($k) + $tap_width / 2}]
    }
    for {set k 1} {$k <= 15} {incr k} {
        patch via4 [expr {$x($k) + [port_x RP]}] $tap_y($k) 0.2 0.2
        patch via4 [expr {$x($k) + [port_x RN]}] $tap_y([expr {16 - $k}]) 0.2 0.2
    }

    # HELD SAMPLES
    foreach {net y} $input_y {
        rect metal5 $row_x [expr {$y - $input_width / 2}] $right [expr {$y + $input_width / 2}]
        for {set k 1} {$k <= 15} {incr k} {
            patch via4 [expr {$x($k) + [port_x $net]}] $y 0.2 0.2
        }
        pin $net metal5 [expr {$right - 0.2}] $y
    }

    # SUPPLIES
    # VSS runs on into the ladder's bottom plates. The dummy units hang on VSS alone.
    foreach {net y} $supply_y {
        set left [expr {$net eq "VSS" ? $ladder_right - 5.0 : $row_x}]
        rect metal5 $left [expr {$y - $supply_width / 2}] $right [expr {$y + $supply_width / 2}]
        for {set k 0} {$k <= 16} {incr k} {
            if {$net eq "VDD" && ($k == 0 || $k == 16)} { continue }
            foreach trunk [trunk_x $net] {
                for {set step -1} {$step <= 1} {incr step} {
                    patch via4 [expr {$x($k) + $trunk}] [expr {$y + 0.5 * $step}] 0.2 0.2
                }
            }
        }
        pin $net metal5 [expr {$right - 0.2}] $y
    }

    # FIRE LINES AND DECISIONS
    # Each unit's own ports stay on its trunks and are pinned at the bottom edge.
    for {set k 1} {$k <= 15} {incr k} {
        foreach net {CKA CKB DP DN} {
            set trunk [expr {$x($k) + [port_x $net]}]
            rect metal4 [expr {$trunk - 0.13}] 0 [expr {$trunk + 0.13}] 0.6
            pin $net$k metal4 $trunk 0.2
        }
    }

    # LADDER PORTS
    # Labelled again in the top cell, on patches of the ladder's own metal2
    set vrefp_x [expr {$first_unit + 16 * $unit_pitch}]
    foreach {net px py} [list VREFP $vrefp_x 0.2 VREFN 0.2 [expr {$ladder_y + 2.05}] EN 0.2 [expr {$ladder_y + 3.65}]] {
        patch metal2 $px $py 0.4 0.4
        pin $net metal2 $px $py
    }

    puts "forswap_array: [format %.2f [expr {$right}]] x [format %.2f $unit_height] um"
    file mkdir [file dirname $gds]
    gds write $gds

    # Magic writes the rppd units without EXTBlock (111/0), so the GDS gets it afterwards.
    exec $env(PYTHON_EXE) $here/extblock.py $gds forswap_array
} message]} {
    puts stderr "forswap_array: $message"
    exit 1
}
quit -noprompt
