# ROWS
# Rows from the bottom, each {type l pitch cells}, and a cell {name w left gate right}.
# Even rows face down (gate contacts below, sources and drains into the channel above),
# odd rows face up, so each pair of rows shares one channel for its sources and drains.
# Every device is one finger of at most 4 um in a cell of its own. LVS merges the parallel
# pieces back into the schematic's device (MA1a and MA1b into MA1).
# The unit is mirror-symmetric: every device of the N side (XN, LN, XNA, TA1) faces its
# partner of the P side across the centre line, so the two sides see the same wiring.
# Each channel's inputs stand cross-quad in two rows, the pair on HxP in the left half and
# the pair on HxN in the right, with the compensation dummies on their gates at the ends.
set cmp_rows {
    {nmos 1 2.1 {
        {MCA1a 4 CMA HAP CMA} {MCA3a 4 CMA RP CMA} {MA1a 4 XNA HAP TA1} {MA2a 4 TA1 RP XPA}
        {MA4a 4 XNA RN TA2} {MA3a 4 TA2 HAN XPA} {MCA4a 4 CMA RN CMA} {MCA2a 4 CMA HAN CMA}}}
    {nmos 1 2.1 {
        {MCA3b 4 CMA RP CMA} {MCA1b 4 CMA HAP CMA} {MA2b 4 XPA RP TA1} {MA1b 4 TA1 HAP XNA}
        {MA3b 4 XPA HAN TA2} {MA4b 4 TA2 RN XNA} {MCA2b 4 CMA HAN CMA} {MCA4b 4 CMA RN CMA}}}
    {nmos 0.13 1.1 {
        {MTA1a 4 VSS CKA TA1} {MTA1b 4 TA1 CKA VSS} {MXA1a 3 XNA CKA XN} {MXA1b 3 XN CKA XNA}
        {MCA6a 3 VSS TA1 CMA} {MCA6b 3 CMA TA1 VSS} {MXA2b 3 XPA CKA XP} {MXA2a 3 XP CKA XPA}
        {MTA2b 4 VSS CKA TA2} {MTA2a 4 TA2 CKA VSS}}}
    {pmos 0.13 1.1 {
        {MQA1 2.5 XNA CKA VDD} {MQA3 3 VDD CKA TA1} {MCA5a 3 CMA TA1 VDD} {MCA5b 3 VDD TA1 CMA}
        {MR6 1 XN CK XP}
        {MCA5c 3 CMA TA1 VDD} {MCA5d 3 VDD TA1 CMA} {MQA4 3 TA2 CKA VDD} {MQA2 2.5 VDD CKA XPA}}}
    {nmos 0.13 1.1 {
        {MO1 3 DP LN VSS} {MN3 1.5 VSS CKA NCK} {ML1 4 XN LP LN} {MN6 2 CK NCK VSS}
        {ML2 4 LP LN XP} {MN4 1.5 NCK CKB VSS} {MO3 3 VSS LP DN}}}
    {pmos 0.13 1.1 {
        {MN1 3 NQ CKA VDD} {MN5a 2 CK NCK VDD} {MO2 1.5 DP LN VDD} {MR1 1.5 XN CK VDD}
        {MR3 1 LN CK VDD} {ML3a 3 LN LP VDD} {ML3b 3 VDD LP LN} {MR5 1 LN CK LP}
        {ML4b 3 LP LN VDD} {ML4a 3 VDD LN LP} {MR4 1 VDD CK LP} {MR2 1.5 VDD CK XP}
        {MO4 1.5 VDD LP DN} {MN5b 2 VDD NCK CK} {MN2 3 NQ CKB NCK}}}
    {pmos 0.13 1.1 {
        {MQB1 2.5 XNB CKB VDD} {MQB3 3 VDD CKB TB1} {MCB5a 3 CMB TB1 VDD} {MCB5b 3 VDD TB1 CMB}
        {MCB5c 3 CMB TB1 VDD} {MCB5d 3 VDD TB1 CMB} {MQB4 3 TB2 CKB VDD} {MQB2 2.5 VDD CKB XPB}}}
    {nmos 0.13 1.1 {
        {MTB1a 4 VSS CKB TB1} {MTB1b 4 TB1 CKB VSS} {MXB1a 3 XNB CKB XN} {MXB1b 3 XN CKB XNB}
        {MCB6a 3 VSS TB1 CMB} {MCB6b 3 CMB TB1 VSS} {MXB2b 3 XPB CKB XP} {MXB2a 3 XP CKB XPB}
        {MTB2b 4 VSS CKB TB2} {MTB2a 4 TB2 CKB VSS}}}
    {nmos 1 2.1 {
        {MCB3b 4 CMB RP CMB} {MCB1b 4 CMB HBP CMB} {MB2b 4 XPB RP TB1} {MB1b 4 TB1 HBP XNB}
        {MB3b 4 XPB HBN TB2} {MB4b 4 TB2 RN XNB} {MCB2b 4 CMB HBN CMB} {MCB4b 4 CMB RN CMB}}}
    {nmos 1 2.1 {
        {MCB1a 4 CMB HBP CMB} {MCB3a 4 CMB RP CMB} {MB1a 4 XNB HBP TB1} {MB2a 4 TB1 RP XPB}
        {MB4a 4 XNB RN TB2} {MB3a 4 TB2 HBN XPB} {MCB4a 4 CMB RN CMB} {MCB2a 4 CMB HBN CMB}}}
}

# Port trunks, outermost first, each the mirror of the one in the same place on the other
# side. They run the full height. The fire lines have a trunk on both sides, so that their
# tracks cross the whole unit and couple equally onto both sides, and a supply trunk between
# them, because side by side they coupled 33 fF from one line to the other.
set cmp_ports {{CKA VSS CKB HAP RP HBP DP} {CKA VDD CKB HAN RN HBN DN}}
set cmp_pairs {XN XP LN LP XNA XPA TA1 TA2 XNB XPB TB1 TB2 DP DN HAP HAN RP RN HBP HBN}

# FLOORPLAN (um)

set cmp_trunk_pitch 0.6
set cmp_track_pitch 0.5
set cmp_row_width 16.8          ;# the widest row, eight 4/1 devices
set cmp_device_left [expr {0.5 + ([llength [lindex $cmp_ports 0]] - 1) * $cmp_trunk_pitch + 2.0}]
set cmp_centre [expr {$cmp_device_left + $cmp_row_width / 2}]
set cmp_width [expr {2 * $cmp_centre}]

# Pads of a via between two metals that stack on one spot, 0.2 um wide so that the source
# and drain stacks of a 0.13 um device stay 0.31 um apart. The metal2 and metal3 pads run
# along the contact column to meet the minimum area.
proc narrow_stack {x y levels direction} {
    foreach level $levels {
        if {$level in {2 3}} {
            set far [expr {$y + $direction * 0.57}]
            rect metal$level [expr {$x - 0.1}] [expr {min($y - $direction * 0.15, $far)}] \
                [expr {$x + 0.1}] [expr {max($y - $direction * 0.15, $far)}]
        } else {
            patch metal$level $x $y 0.2 0.3
        }
    }
    foreach level [lrange $levels 0 end-1] {
        patch via$level $x $y 0.2 0.2
    }
}

# x of every port trunk of a net, left first
proc trunk_x {net} {
    global cmp_ports cmp_trunk_pitch cmp_width
    set xs {}
    foreach side {0 1} sign {1 -1} edge [list 0 $cmp_width] {
        set index [lsearch [lindex $cmp_ports $side] $net]
        if {$index >= 0} {
            lappend xs [expr {$edge + $sign * (0.5 + $index * $cmp_trunk_pitch)}]
        }
    }
    return $xs
}

# Centre, gate via and source-drain via heights of a device in a row facing up or down
proc device_heights {up w top bottom} {
    if {$up} {
        set centre [expr {$top - $w / 2.0 - 0.345}]
        return [list $centre [expr {$centre + $w / 2.0 + 0.195}] [expr {$centre - $w / 2.0 + 0.125}]]
    }
    set centre [expr {$bottom + $w / 2.0 + 0.345}]
    return [list $centre [expr {$centre - $w / 2.0 - 0.195}] [expr {$centre + $w / 2.0 - 0.125}]]
}

# Whether a metal4 trunk of net at x from low to high clears every metal4 shape of other nets.
# Shapes of the same net must lie on the trunk or clear it.
proc trunk_fits {net x low high shapes} {
    foreach shape $shapes {
        lassign $shape owner left right bottom top
        if {$top < $low - 0.25 || $bottom > $high + 0.25} { continue }
        if {$owner eq $net && abs(($left + $right) / 2.0 - $x) < 0.01} { continue }
        if {$right > $x - 0.33 && $left < $x + 0.33} { return 0 }
    }
    return 1
}

proc port_x {net} {
    return [lindex [trunk_x $net] 0]
}

# The differential partner of a net, or nothing
proc partner {net} {
    global cmp_pairs
    set index [lsearch $cmp_pairs $net]
    if {$index < 0} { return "" }
    return [lindex $cmp_pairs [expr {$index ^ 1}]]
}

proc compare_spans {c a b} {
    upvar 1 span span
    return [expr {[lindex $span($c,[lindex $a 0]) 0] < [lindex $span($c,[lindex $b 0]) 0] ? -1 : 1}]
}

# Draws forswap_cmp, or with dummy set a copy whose every terminal is tied to VSS.
proc comparator {cell {dummy 0}} {
    global cmp_rows cmp_ports cmp_track_pitch cmp_centre cmp_width

    # TERMINALS
    # A terminal enters its channel from below on metal2 or from above on metal4.
    set rows [llength $cmp_rows]
    for {set c 0} {$c <= $rows} {incr c} {
        set nets($c) {}
        set below($c) {}
        set above($c) {}
    }
    for {set r 0} {$r < $rows} {incr r} {
        lassign [lindex $cmp_rows $r] type l pitch cells
        set offset [expr {$l / 2.0 + 0.19}]
        set count [llength $cells]
        set up [expr {$r % 2}]
        set supply [expr {$type eq "pmos" ? "VDD" : "VSS"}]
        set row_left($r) [expr {$cmp_centre - $count * $pitch / 2.0}]
        set row_right($r) [expr {$cmp_centre + $count * $pitch / 2.0}]
        set i 0
        foreach device $cells {
            lassign $device name w left gate right
            set x [expr {$cmp_centre + ($i - ($count - 1) / 2.0) * $pitch}]
            set sides {}
            foreach net [list $left $right] side {-1 1} {
                if {$net ne $supply} { lappend sides [list $net [expr {$x + $side * $offset}]] }
            }
            if {$up} {
                lappend above($r) {*}$sides
                lappend below([expr {$r + 1}]) [list $gate $x]
            } else {
                lappend above($r) [list $gate $x]
                lappend below([expr {$r + 1}]) {*}$sides
            }
            incr i
        }
    }
    for {set c 0} {$c <= $rows} {incr c} {
        foreach terminal [concat $below($c) $above($c)] {
            set net [lindex $terminal 0]
            if {$net ni $nets($c)} { lappend nets($c) $net }
        }
        foreach net $nets($c) {
            lappend channels($net) $c
        }
    }

    # SPANS
    foreach net [join $cmp_ports] {
        set trunk($net) [trunk_x $net]
    }
    foreach net [array names channels] {
        if {$net ni [join $cmp_ports] && [llength $channels($net)] > 1} {
            set inner($net) {}
        }
    }
    for {set c 0} {$c <= $rows} {incr c} {
        foreach net $nets($c) {
            set xs {}
            foreach terminal [concat $below($c) $above($c)] {
                if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] }
            }
            if {[info exists trunk($net)]} { lappend xs {*}$trunk($net) }
            set span($c,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }

    # HEIGHTS
    # Nets whose spans do not overlap share a track. Partners take one track when they can,
    # otherwise two neighbouring ones. Each row's substrate or well tap lies in the channel
    # that takes its sources and drains, next to the row, so that supply sources reach it on
    # metal1 alone.
    set y 0.0
    for {set c 0} {$c <= $rows} {incr c} {
        if {$c > 0 && ($c - 1) % 2 == 0} {
            set tap([expr {$c - 1}]) [expr {$y + 0.8}]
            set y [expr {$y + 1.1}]
        }
        set items {}
        foreach net $nets($c) {
            set partner [partner $net]
            if {$partner ne "" && $partner in $nets($c)} {
                if {[lindex $span($c,$net) 0] <= [lindex $span($c,$partner) 0]} {
                    lappend items [list $net $partner]
                }
            } else {
                lappend items [list $net]
            }
        }
        set ends {}
        foreach item [lsort -command [list compare_spans $c] $items] {
            lassign $item first second
            set low [lindex $span($c,$first) 0]
            set high [lindex $span($c,$first) 1]
            if {$second ne ""} {
                set high [lindex $span($c,$second) 1]
            }
            if {$second eq "" || [lindex $span($c,$first) 1] + 0.6 <= [lindex $span($c,$second) 0]} {
                set lane 0
                while {$lane < [llength $ends] && [lindex $ends $lane] + 0.6 > $low} {
                    incr lane
                }
                if {$lane == [llength $ends]} {
                    lappend ends $high
                } else {
                    lset ends $lane $high
                }
                foreach net $item {
                    set track($c,$net) [expr {$y + 0.4 + $lane * $cmp_track_pitch}]
                }
            } else {
                foreach net $item {
                    set track($c,$net) [expr {$y + 0.4 + [llength $ends] * $cmp_track_pitch}]
                    lappend ends [lindex $span($c,$net) 1]
                }
            }
        }
        set y [expr {$y + 0.4 + ([llength $ends] - 1) * $cmp_track_pitch + 0.1}]
        if {$c == $rows} { break }
        if {$c % 2} {
            set tap($c) [expr {$y + 0.7}]
            set bottom($c) [expr {$y + 1.5}]
        } else {
            set bottom($c) [expr {$y + 0.5}]
        }
        set tallest 0
        foreach device [lindex $cmp_rows $c 3] {
            set tallest [expr {max($tallest, [lindex $device 1])}]
        }
        set top($c) [expr {$bottom($c) + $tallest + 0.62}]
        set y $top($c)
    }
    set height [expr {$y + 0.4}]

    # INNER TRUNKS
    # A net met in several channels gets a metal4 trunk as near as possible to the middle of
    # its terminals, over the rows, where it clears the metal4 of every other net. Partners
    # take mirrored places; a net of neither side takes the centre line or a mirrored pair.
    set shapes {}
    foreach net [join $cmp_ports] {
        foreach x [trunk_x $net] {
            lappend shapes [list $net [expr {$x - 0.13}] [expr {$x + 0.13}] 0 $height]
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        lassign [lindex $cmp_rows $r] type l pitch cells
        set offset [expr {$l / 2.0 + 0.19}]
        set count [llength $cells]
        set up [expr {$r % 2}]
        set supply [expr {$type eq "pmos" ? "VDD" : "VSS"}]
        set i 0
        foreach device $cells {
            lassign $device name w left gate right
            set x [expr {$cmp_centre + ($i - ($count - 1) / 2.0) * $pitch}]
            lassign [device_heights $up $w $top($r) $bottom($r)] centre gate_y via_y
            if {$up} {
                foreach net [list $left $right] side {-1 1} {
                    if {$net eq $supply} { continue }
                    set xs [expr {$x + $side * $offset}]
                    lappend shapes [list $net [expr {$xs - 0.1}] [expr {$xs + 0.1}] [expr {$track($r,$net) - 0.15}] [expr {$via_y + 0.15}]]
                }
            } else {
                lappend shapes [list $gate [expr {$x - 0.1}] [expr {$x + 0.1}] [expr {$track($r,$gate) - 0.15}] [expr {$gate_y + 0.15}]]
            }
            incr i
        }
    }
    set low_x [expr {[port_x DP] + 0.5}]
    set high_x [expr {$cmp_width - $low_x}]
    foreach net [lsort [array names inner]] {
        set partner [partner $net]
        if {[info exists placed($net)]} { continue }
        set ys [lmap c $channels($net) {set track($c,$net)}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        set xs {}
        foreach c $channels($net) {
            foreach terminal [concat $below($c) $above($c)] {
                if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] }
            }
        }
        set middle [expr {[tcl::mathfunc::min {*}$xs] / 2.0 + [tcl::mathfunc::max {*}$xs] / 2.0}]
        set candidates {}
        for {set x $low_x} {$x <= $high_x} {set x [expr {$x + 0.05}]} {
            lappend candidates [list [expr {abs($x - $middle)}] [format %.3f $x]]
        }
        foreach x $xs {
            lappend candidates [list [expr {abs($x - $middle) - 0.01}] $x]
        }
        set found ""
        foreach candidate [lsort -real -index 0 $candidates] {
            set x [lindex $candidate 1]
            set mirror [expr {2 * $cmp_centre - $x}]
            if {$partner ne ""} {
                if {abs($x - $mirror) < 0.66} { continue }
                if {![trunk_fits $net $x $low $high $shapes] || ![trunk_fits $partner $mirror $low $high $shapes]} { continue }
                set found [list $net $x $partner $mirror]
            } elseif {abs($x - $cmp_centre) < 0.01} {
                if {![trunk_fits $net $x $low $high $shapes]} { continue }
                set found [list $net $x]
            } else {
                if {abs($x - $mirror) < 0.66} { continue }
                if {![trunk_fits $net $x $low $high $shapes] || ![trunk_fits $net $mirror $low $high $shapes]} { continue }
                set found [list $net $x $net $mirror]
            }
            break
        }
        if {$found eq ""} { error "no place for the trunk of $net" }
        foreach {owner x} $found {
            lappend trunk($owner) $x
            set placed($owner) 1
            lappend shapes [list $owner [expr {$x - 0.1}] [expr {$x + 0.1}] $low $high]
        }
    }

    # Tracks reach their trunks, and a lengthened track must still clear its lane.
    foreach net [array names inner] {
        foreach c $channels($net) {
            lassign $span($c,$net) low high
            foreach x $trunk($net) {
                set low [expr {min($low, $x)}]
                set high [expr {max($high, $x)}]
            }
            foreach other $nets($c) {
                if {$other ne $net && abs($track($c,$other) - $track($c,$net)) < 0.01} {
                    lassign $span($c,$other) other_low other_high
                    if {$low < $other_high + 0.6 && $high > $other_low - 0.6} {
                        error "the track of $net in channel $c meets $other"
                    }
                }
            }
            set span($c,$net) [list $low $high]
        }
    }

    cellname create $cell
    load $cell
    box values 0 0 0 0

    # DEVICES
    # A gate leaves its contact through a metal1 patch, sources and drains from the end of
    # their contact column that faces the channel.
    for {set r 0} {$r < $rows} {incr r} {
        lassign [lindex $cmp_rows $r] type l pitch cells
        set offset [expr {$l / 2.0 + 0.19}]
        set count [llength $cells]
        set up [expr {$r % 2}]
        set supply [expr {$type eq "pmos" ? "VDD" : "VSS"}]
        set i 0
        foreach device $cells {
            lassign $device name w left gate right
            set x [expr {$cmp_centre + ($i - ($count - 1) / 2.0) * $pitch}]
            lassign [device_heights $up $w $top($r) $bottom($r)] centre gate_y via_y
            place [device_cell sg13_lv_$type w $w l $l nf 1 topc $up botc [expr {!$up}] guard 0 \
                viasrc 0 viadrn 0 viagate 0 doports 0] $x $centre
            patch metal1 $x $gate_y 0.3 0.3
            if {$dummy} {
                # Gate, source and drain on one metal1 piece, on to the row's tap
                rect metal1 [expr {$x - $offset - 0.13}] [expr {min($gate_y, $via_y, $tap($r)) - 0.15}] \
                    [expr {$x - $offset + 0.13}] [expr {max($gate_y, $via_y, $tap($r)) + 0.15}]
                rect metal1 [expr {$x - $offset - 0.13}] [expr {$via_y - 0.15}] [expr {$x + $offset + 0.13}] [expr {$via_y + 0.15}]
                rect metal1 [expr {$x - $offset - 0.13}] [expr {$gate_y - 0.15}] $x [expr {$gate_y + 0.15}]
            } elseif {$up} {
                set t $track([expr {$r + 1}],$gate)
                rect metal2 [expr {$x - 0.1}] [expr {$gate_y - 0.15}] [expr {$x + 0.1}] [expr {$t + 0.15}]
                patch via1 $x $gate_y 0.2 0.2
                patch via2 $x $t 0.2 0.2
                foreach net [list $left $right] side {-1 1} {
                    set xs [expr {$x + $side * $offset}]
                    if {$net eq $supply} {
                        rect metal1 [expr {$xs - 0.13}] [expr {$tap($r) - 0.2}] [expr {$xs + 0.13}] $via_y
                        continue
                    }
                    set t $track($r,$net)
                    narrow_stack $xs $via_y {1 2 3 4} 1
                    rect metal4 [expr {$xs - 0.1}] [expr {$t - 0.15}] [expr {$xs + 0.1}] [expr {$via_y + 0.15}]
                    patch via3 $xs $t 0.2 0.2
                }
            } else {
                set t $track($r,$gate)
                via_stack $x $gate_y metal2 metal3 0.2
                patch via1 $x $gate_y 0.2 0.2
                patch via3 $x $gate_y 0.2 0.2
                rect metal4 [expr {$x - 0.1}] [expr {$t - 0.15}] [expr {$x + 0.1}] [expr {$gate_y + 0.15}]
                patch via3 $x $t 0.2 0.2
                foreach net [list $left $right] side {-1 1} {
                    set xs [expr {$x + $side * $offset}]
                    if {$net eq $supply} {
                        rect metal1 [expr {$xs - 0.13}] $via_y [expr {$xs + 0.13}] [expr {$tap($r) + 0.2}]
                        continue
                    }
                    set t $track([expr {$r + 1}],$net)
                    rect metal2 [expr {$xs - 0.1}] [expr {$via_y - 0.15}] [expr {$xs + 0.1}] [expr {$t + 0.15}]
                    patch via1 $xs $via_y 0.2 0.2
                    patch via2 $xs $t 0.2 0.2
                }
            }
            incr i
        }
    }

    # TAPS
    # Substrate taps for the NMOS rows, well taps for the PMOS rows, each to its supply trunk
    set vss [port_x VSS]
    set vdd [port_x VDD]
    for {set r 0} {$r < $rows} {incr r} {
        set y $tap($r)
        set type [lindex $cmp_rows $r 0]
        set left $row_left($r)
        set right $row_right($r)
        if {$type eq "pmos"} {
            rect nsd $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
            rect nsc [expr {$left + 0.1}] [expr {$y - 0.15}] [expr {$right - 0.1}] [expr {$y + 0.15}]
            # One well over consecutive PMOS rows
            set well_bottom [expr {min($y - 0.55, $bottom($r) - 0.3)}]
            set well_top [expr {max($y + 0.55, $top($r) + 0.3)}]
            if {$r + 1 < $rows && [lindex $cmp_rows [expr {$r + 1}] 0] eq "pmos"} {
                set well_top $bottom([expr {$r + 1}])
            }
            rect nwell [expr {$left - 0.6}] $well_bottom [expr {$right + 0.6}] $well_top
        } else {
            rect psd $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
            rect psc [expr {$left + 0.1}] [expr {$y - 0.15}] [expr {$right - 0.1}] [expr {$y + 0.15}]
        }
        if {$type eq "pmos" && !$dummy} {
            rect metal1 $left [expr {$y - 0.2}] [expr {$vdd + 0.2}] [expr {$y + 0.2}]
            via_stack $vdd $y metal1 metal4 0.2
        } else {
            rect metal1 [expr {$vss - 0.2}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
            via_stack $vss $y metal1 metal4 0.2
        }
    }
    if {$dummy} {
        # Every tap on the VSS trunk, which the array ties to its ground
        rect metal4 [expr {$vss - 0.13}] 0 [expr {$vss + 0.13}] $height
        return $height
    }

    # TRACKS
    for {set c 0} {$c <= $rows} {incr c} {
        foreach net $nets($c) {
            lassign $span($c,$net) low high
            set y $track($c,$net)
            rect metal3 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
            if {[info exists trunk($net)]} {
                foreach x $trunk($net) {
                    patch via3 $x $y 0.2 0.2
                }
            }
        }
    }

    # TRUNKS
    foreach net [array names trunk] {
        if {[info exists inner($net)]} {
            set ys [lmap c $channels($net) {set track($c,$net)}]
            foreach x $trunk($net) {
                rect metal4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
                    [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            }
        } else {
            # The second trunk of a fire line spans its channels only
            foreach x $trunk($net) {
                set low 0
                set high $height
                if {$x != [port_x $net]} {
                    set ys [lmap c $channels($net) {set track($c,$net)}]
                    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
                    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
                }
                rect metal4 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
            }
        }
    }

    # PORTS
    foreach net [lsort -unique [join $cmp_ports]] {
        pin $net metal4 [lindex $trunk($net) 0] 0.2
    }
    return $height
}
