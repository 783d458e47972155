# POSITION GROUPS
# Finger width and count of each input device and dummy, the input length, and the width of
# each of the two fingers of the strong and weak tails, as in the array's netlist.
set cmp_groups {
    outer  {strong {4 2} weak {4 8} lin 0.5 tail 2.5 tailw 4 dstrong {4 2} dweak {4 6}}
    middle {strong {4 2} weak {4 4} lin 1 tail 3 tailw 4 dstrong {4 2} dweak {4 4}}
    centre {strong {4 4} weak {4 4} lin 1 tail 2 tailw 2 dstrong {4 4} dweak {4 4}}
}

# MIRROR
# Each net and its image across the centre line. The input gates are imaged device by device
# in their own rows (MA1 on HAP faces MA2 on RP), and the array's flip images the ports.
set cmp_mirror {XNA XPA LNA LPA CNA CPA XNB XPB LNB LPB CNB CPB DN DP DNS DPS}

# Trunk side of nets met in several channels, the partner taking the other side. The latch
# and drain nodes cross over in the source and drain channels, which carry no fire line.
set cmp_sides {XNA -1 CNA -1 LPA -1 XNB -1 CNB -1 LPB -1}

proc image {net {gates {}}} {
    global cmp_mirror
    foreach {a b} [concat $gates $cmp_mirror] {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    return $net
}

# The row of a left half, outside first, completed by its mirror image; centre is one
# self-symmetric device or nothing. A device is {name w left gate right l}, and a seventh
# element names a device to stand in the mirrored place instead of the image.
proc mirrored_row {half {centre {}} {gates {}}} {
    set left_half {}
    set right {}
    foreach device $half {
        lassign $device name w left gate right_net l other
        lappend left_half [lrange $device 0 5]
        if {$other eq ""} {
            set other [list ${name}m $w [image $right_net] [image $gate $gates] [image $left] $l]
        }
        set right [linsert $right 0 $other]
    }
    if {$centre ne ""} { lappend left_half $centre }
    return [concat $left_half $right]
}

# Fingers of one device, every second one turned so that neighbours face with the same net
proc pieces {name count w left gate right l} {
    set devices {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2} {
            lappend devices [list $name$i $w $right $gate $left $l]
        } else {
            lappend devices [list $name$i $w $left $gate $right $l]
        }
    }
    return $devices
}

# ROWS
# Rows from the bottom, each {type pitch devices}. Even rows face down (gate contacts below,
# sources and drains into the channel above), odd rows face up, so each pair of rows shares
# one channel for its sources and drains. Every device is one finger; LVS merges the pieces.
# Each input pair stands cross-quad over two rows (the N-side pieces left in one row and right
# in the other), with the firing-charge dummies at the row ends. An empty place (GAP) on the
# centre line leaves room for the drain nodes to change tracks there.
proc input_rows {group x} {
    global cmp_groups
    set g [dict get $cmp_groups $group]
    set l [dict get $g lin]
    lassign [dict get $g strong] sw sn
    lassign [dict get $g weak] ww wn
    lassign [dict get $g dstrong] dsw dsn
    lassign [dict get $g dweak] dww dwn
    set X [string toupper $x]
    set dummies [concat [pieces MC${X}1_ [expr {$dsn / 2}] $dsw CN$X H${X}P CN$X $l] \
        [pieces MC${X}4_ [expr {$dwn / 2}] $dww CN$X RN CN$X $l]]
    set n_side [concat [pieces M${X}4_ [expr {$wn / 2}] $ww XN$X RN T${X}2 $l] \
        [pieces M${X}1_ [expr {$sn / 2}] $sw XN$X H${X}P T${X}1 $l]]
    set p_side [concat [pieces M${X}3_ [expr {$wn / 2}] $ww XP$X H${X}N T${X}2 $l] \
        [pieces M${X}2_ [expr {$sn / 2}] $sw XP$X RP T${X}1 $l]]
    set pitch [expr {$l > 0.5 ? 2.2 : 1.7}]     ;# the least at which a trunk passes between fingers
    set gates [list H${X}P RP RN H${X}N]
    set gap {GAP 0 {} {} {} 0}
    return [list [list nmos $pitch [mirrored_row [concat $dummies $n_side] $gap $gates]] \
        [list nmos $pitch [mirrored_row [concat $dummies $p_side] $gap $gates]]]
}

# Tails, the dummies' inverter NMOS, the NMOS of the NANDs on this channel's latch, and
# the latch NMOS. The VALID stack cannot be mirrored, so its devices take mirrored places only.
# The core rows stand at 1.4 um pitch, where a trunk passes between two devices.
proc core_nmos {group x} {
    global cmp_groups
    set g [dict get $cmp_groups $group]
    set X [string toupper $x]
    if {$x eq "a"} {
        set nands {{MON3 4 DNS LPA DN 0.2 {MON1 4 DP LNA DPS 0.2}}
            {MVN2 4 VS2 LPA VS1 0.2 {MVN1 4 VS1 LNA VALID 0.2}}}
    } else {
        set nands {{MON4 4 VSS LPB DNS 0.2 {MON2 4 DPS LNB VSS 0.2}}
            {MVN4 4 VSS LPB VS3 0.2 {MVN3 4 VS3 LNB VS2 0.2}}}
    }
    return [list nmos 1.4 [mirrored_row [concat [list \
        [list MT${X}2 [dict get $g tailw] VSS CK$X T${X}2 0.13] \
        [list MT${X}1 [dict get $g tail] VSS CK$X T${X}1 0.13] \
        [list MK${X}2 1 VSS XN$X CN$X 0.13]] $nands \
        [pieces ML${X}1_ 2 4 XN$X LP$X LN$X 0.2]]]]
}

# Reset, latch PMOS, equalizers and the dummies' inverter PMOS. The latch equalizer is split
# in two halves so that the drain equalizer can take the centre.
proc core_pmos {x} {
    set X [string toupper $x]
    return [list pmos 1.4 [mirrored_row [list \
        [list MK${X}1 2 VDD XN$X CN$X 0.13] \
        [list MR${X}1 3 VDD CK$X XN$X 0.13] \
        [list MR${X}3 2 VDD CK$X LN$X 0.13] \
        [list ML${X}3 4 VDD LP$X LN$X 0.2] \
        [list ME${X}1 0.5 LN$X CK$X LP$X 0.13]] \
        [list ME${X}2 1 XN$X CK$X XP$X 0.13]]]
}

# PMOS of the DP, DN and VALID NANDs on one channel's latch. DP stands right, beside the
# trunks of LNA and LNB.
proc output_pmos {x} {
    if {$x eq "a"} {
        return [list pmos 1.35 [mirrored_row {
            {MOP3 1 VDD LPA DN 0.13} {MVP2 0.3 VDD LPA VALID 0.13 {MVP1 0.3 VALID LNA VDD 0.13}}}]]
    }
    return [list pmos 1.35 [mirrored_row {
        {MOP4 1 VDD LPB DN 0.13} {MVP4 0.3 VDD LPB VALID 0.13 {MVP3 0.3 VALID LNB VDD 0.13}}}]]
}

proc unit_rows {group} {
    lassign [input_rows $group a] a0 a1
    lassign [input_rows $group b] b0 b1
    return [list $a0 $a1 [core_nmos $group a] [core_pmos a] [output_pmos a] [output_pmos b] \
        [core_pmos b] [core_nmos $group b] $b1 $b0]
}

# Port trunks, outermost first. The array flips comparators 1 to 7, so each port stands at the
# mirror image of its swapped partner's place, and the fire lines and supplies on both sides.
set cmp_ports {{CKA VSS CKB VDD HAP RP HBP DN} {CKA VSS CKB VDD HAN RN HBN DP}}

# FLOORPLAN (um)

set cmp_trunk_pitch 0.6
set cmp_track_pitch 0.5
set cmp_row_width 37.4          ;# the widest row, sixteen 4/1 fingers of comparator 8 and the gap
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

proc port_x {net} {
    return [lindex [trunk_x $net] 0]
}

# Centre, gate via and source-drain via heights of a device in a row facing up or down. A
# device under 1 um takes its source and drain vias beyond its active area, because there they
# would crowd its gate contact.
proc device_heights {up w top bottom} {
    set reach [expr {$w < 1 ? $w / 2.0 + 0.2 : $w / 2.0 - 0.125}]
    if {$up} {
        set centre [expr {$top - $w / 2.0 - 0.345}]
        return [list $centre [expr {$centre + $w / 2.0 + 0.195}] [expr {$centre - $reach}]]
    }
    set centre [expr {$bottom + $w / 2.0 + 0.345}]
    return [list $centre [expr {$centre - $w / 2.0 - 0.195}] [expr {$centre + $reach}]]
}

# Whether a metal4 trunk of net at x from low to high clears every metal4 shape of other nets.
# Shapes of the same net must lie on the trunk or clear it.
proc trunk_fits {net x low high shapes} {
    foreach shape $shapes {
        lassign $shape owner left right bottom top
        if {$top < $low - 0.25 || $bottom > $high + 0.25} { continue }
        if {$owner eq $net && abs(($left + $right) / 2.0 - $x) < 0.01} { continue }
        if {$right > $x - 0.31 && $left < $x + 0.31} { return 0 }
    }
    return 1
}

# The partner of a net among the nets of one channel, or nothing
proc partner {net present} {
    set other [image $net]
    if {$other ne $net && $other in $present} { return $other }
    return ""
}

# The track of a net at x. Partners that cross in a channel between two gapped rows change
# tracks at the centre line, so each side of either sees the same neighbours.
proc lane_y {c net x} {
    upvar 1 track track twisted twisted
    global cmp_centre
    if {[info exists twisted($c,$net)] && $x > $cmp_centre} {
        return $track($c,[image $net])
    }
    return $track($c,$net)
}

proc compare_spans {c a b} {
    upvar 1 span span
    return [expr {[lindex $span($c,[lindex $a 0]) 0] < [lindex $span($c,[lindex $b 0]) 0] ? -1 : 1}]
}

# Each device of a row with its x, in order
proc row_devices {r} {
    upvar 1 rows_table rows_table
    global cmp_centre
    lassign [lindex $rows_table $r] type pitch cells
    set count [llength $cells]
    set placed {}
    set i 0
    foreach device $cells {
        lappend placed [list [expr {$cmp_centre + ($i - ($count - 1) / 2.0) * $pitch}] {*}$device]
        incr i
    }
    return $placed
}

# Draws one position group's unit, or with dummy set a copy whose every terminal is tied to VSS.
proc comparator {cell group {dummy 0}} {
    global cmp_ports cmp_track_pitch cmp_centre cmp_width cmp_sides cmp_trunk_pitch
    set rows_table [unit_rows $group]

    # TERMINALS
    # A terminal enters its channel from below on metal2 or from above on metal4.
    set rows [llength $rows_table]
    for {set c 0} {$c <= $rows} {incr c} {
        set nets($c) {}
        set below($c) {}
        set above($c) {}
    }
    for {set r 0} {$r < $rows} {incr r} {
        lassign [lindex $rows_table $r] type pitch cells
        set up [expr {$r % 2}]
        set supply [expr {$type eq "pmos" ? "VDD" : "VSS"}]
        set row_left($r) [expr {$cmp_centre - [llength $cells] * $pitch / 2.0}]
        set row_right($r) [expr {$cmp_centre + [llength $cells] * $pitch / 2.0}]
        if {"GAP" in [lmap device $cells {lindex $device 0}]} { set gapped($r) 1 }
        foreach device [row_devices $r] {
            lassign $device x name w left gate right l
            if {$name eq "GAP"} { continue }
            set offset [expr {$l / 2.0 + 0.19}]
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
    foreach net [join $cmp_ports] {
        set trunk($net) [trunk_x $net]
    }
    foreach net [array names channels] {
        if {$net ni [join $cmp_ports] && [llength $channels($net)] > 1} {
            set inner($net) {}
        }
    }

    # SPANS, HEIGHTS AND INNER TRUNKS
    # Inner trunks and tracks depend on each other, so both are placed again, with each track
    # reaching every place its trunk has taken so far, until the trunks stay where they are.
    set low_x [expr {0.5 + [llength [lindex $cmp_ports 0]] * $cmp_trunk_pitch + 0.4}]
    set high_x [expr {$cmp_width - $low_x}]
    set last ""
    for {set pass 0} {$pass < 8} {incr pass} {
        catch {unset span track tap bottom top trunk_low trunk_high twisted}
        for {set c 0} {$c <= $rows} {incr c} {
            foreach net $nets($c) {
                set xs {}
                foreach terminal [concat $below($c) $above($c)] {
                    if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] }
                }
                if {[info exists trunk($net)]} { lappend xs {*}$trunk($net) }
                if {[info exists reserved($net)]} { lappend xs {*}$reserved($net) }
                set span($c,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            }
        }

        # Nets whose spans do not overlap share a track. Partners take one track when they
        # can, otherwise two neighbouring ones. Each row's substrate or well tap lies in the
        # channel that takes its sources and drains, next to the row, so that supply sources
        # reach it on metal1 alone.
        set y 0.0
        for {set c 0} {$c <= $rows} {incr c} {
            if {$c > 0 && ($c - 1) % 2 == 0} {
                set tap([expr {$c - 1}]) [expr {$y + 0.8}]
                set y [expr {$y + 1.1}]
            }
            set items {}
            foreach net $nets($c) {
                set partner [partner $net $nets($c)]
                if {$partner ne ""} {
                    if {[lindex $span($c,$net) 0] < [lindex $span($c,$partner) 0] ||
                        ([lindex $span($c,$net) 0] == [lindex $span($c,$partner) 0] && $net < $partner)} {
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
                if {$second eq "" || [lindex $span($c,$first) 1] + 0.5 <= [lindex $span($c,$second) 0]} {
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
                        if {$second ne "" && [info exists gapped([expr {$c - 1}])] && [info exists gapped($c)]} {
                            set twisted($c,$net) 1
                        }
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
            foreach device [lindex $rows_table $c 2] {
                set tallest [expr {max($tallest, [lindex $device 1])}]
            }
            set top($c) [expr {$bottom($c) + $tallest + 0.62}]
            set y $top($c)
        }
        set height [expr {$y + 0.4}]

        # A net met in several channels gets a metal4 trunk over the rows, on its own side when
        # it has one, as near as possible to the middle of its terminals, where it clears the
        # metal4 of every other net. Partners take mirrored places, and a net of neither side
        # the centre line or a mirrored pair.
        set shapes {}
        foreach net [join $cmp_ports] {
            foreach x [trunk_x $net] {
                lappend shapes [list $net [expr {$x - 0.13}] [expr {$x + 0.13}] 0 $height]
            }
        }
        for {set r 0} {$r < $rows} {incr r} {
            set up [expr {$r % 2}]
            set supply [expr {[lindex $rows_table $r 0] eq "pmos" ? "VDD" : "VSS"}]
            foreach device [row_devices $r] {
                lassign $device x name w left gate right l
                if {$name eq "GAP"} { continue }
                set offset [expr {$l / 2.0 + 0.19}]
                lassign [device_heights $up $w $top($r) $bottom($r)] centre gate_y via_y
                if {$up} {
                    foreach net [list $left $right] side {-1 1} {
                        if {$net eq $supply} { continue }
                        set xs [expr {$x + $side * $offset}]
                        lappend shapes [list $net [expr {$xs - 0.1}] [expr {$xs + 0.1}] [expr {[lane_y $r $net $xs] - 0.15}] [expr {$via_y + 0.15}]]
                    }
                } else {
                    lappend shapes [list $gate [expr {$x - 0.1}] [expr {$x + 0.1}] [expr {[lane_y $r $gate $x] - 0.15}] [expr {$gate_y + 0.15}]]
                }
            }
        }
        foreach key [array names twisted] {
            lassign [split $key ,] c net
            lappend shapes [list $net [expr {$cmp_centre - 0.45}] [expr {$cmp_centre + 0.45}] \
                [expr {min($track($c,$net), $track($c,[image $net])) - 0.15}] \
                [expr {max($track($c,$net), $track($c,[image $net])) + 0.15}]]
        }
        set placed_trunks {}
        catch {unset placed}
        foreach net [lsort [array names inner]] {
            if {[info exists placed($net)]} { continue }
            set partner [image $net]
            if {$partner eq $net} { set partner "" }
            foreach owner [list $net $partner] {
                if {$owner eq ""} { continue }
                set ys {}
                foreach c $channels($owner) {
                    lappend ys [lane_y $c $owner $cmp_centre] [lane_y $c $owner [expr {$cmp_centre + 1}]]
                }
                set trunk_low($owner) [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
                set trunk_high($owner) [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            }
            set xs {}
            foreach c $channels($net) {
                foreach terminal [concat $below($c) $above($c)] {
                    if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] }
                }
            }
            set side 0
            if {[dict exists $cmp_sides $net]} {
                set side [dict get $cmp_sides $net]
            } elseif {$partner ne "" && [dict exists $cmp_sides $partner]} {
                set side [expr {-[dict get $cmp_sides $partner]}]
            }
            if {$side != 0} {
                set own [lsort -real [lmap x $xs {expr {($x - $cmp_centre) * $side > 0 ? $x : [continue]}}]]
                set middle [lindex $own [expr {[llength $own] / 2}]]
            } else {
                set middle [expr {[tcl::mathfunc::min {*}$xs] / 2.0 + [tcl::mathfunc::max {*}$xs] / 2.0}]
            }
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
                if {$side != 0 && ($x - $cmp_centre) * $side < 0.33} { continue }
                if {$partner ne ""} {
                    if {abs($x - $mirror) < 0.66} { continue }
                    if {![trunk_fits $net $x $trunk_low($net) $trunk_high($net) $shapes] ||
                        ![trunk_fits $partner $mirror $trunk_low($partner) $trunk_high($partner) $shapes]} { continue }
                    set found [list $net $x $partner $mirror]
                } elseif {abs($x - $cmp_centre) < 0.01} {
                    if {![trunk_fits $net $x $trunk_low($net) $trunk_high($net) $shapes]} { continue }
                    set found [list $net $x]
                } else {
                    if {abs($x - $mirror) < 0.66} { continue }
                    if {![trunk_fits $net $x $trunk_low($net) $trunk_high($net) $shapes] ||
                        ![trunk_fits $net $mirror $trunk_low($net) $trunk_high($net) $shapes]} { continue }
                    set found [list $net $x $net $mirror]
                }
                break
            }
            if {$found eq ""} { error "no place for the trunk of $net" }
            foreach {owner x} $found {
                lappend placed_trunks [list $owner $x]
                set placed($owner) 1
                lappend shapes [list $owner [expr {$x - 0.1}] [expr {$x + 0.1}] $trunk_low($owner) $trunk_high($owner)]
            }
        }
        foreach net [array names inner] {
            set trunk($net) {}
        }
        foreach item $placed_trunks {
            lappend trunk([lindex $item 0]) [lindex $item 1]
            lappend reserved([lindex $item 0]) [lindex $item 1]
        }
        set placed_trunks [lsort $placed_trunks]
        if {$placed_trunks eq $last} { break }
        set last $placed_trunks
    }
    if {$pass == 8} { error "$cell: the inner trunks do not settle" }

    # Tracks drawn to the trunks kept, inside the spans their lanes were given
    foreach net [array names inner] {
        foreach c $channels($net) {
            set xs [lmap terminal [concat $below($c) $above($c)] {
                if {[lindex $terminal 0] ne $net} { continue }
                lindex $terminal 1
            }]
            lappend xs {*}$trunk($net)
            set span($c,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }

    # A lengthened track must still clear its lane.
    foreach net [array names inner] {
        foreach c $channels($net) {
            lassign $span($c,$net) low high
            foreach other $nets($c) {
                if {$other ne $net && ![info exists twisted($c,$net)] && abs($track($c,$other) - $track($c,$net)) < 0.01} {
                    lassign $span($c,$other) other_low other_high
                    set gap [expr {$other eq [image $net] ? 0.5 : 0.6}]
                    if {$low < $other_high + $gap && $high > $other_low - $gap} {
                        error "$cell: the track of $net in channel $c meets $other"
                    }
                }
            }
        }
    }

    cellname create $cell
    load $cell
    box values 0 0 0 0

    # DEVICES
    # A gate leaves its contact through a metal1 patch, sources and drains from the end of
    # their contact column that faces the channel.
    for {set r 0} {$r < $rows} {incr r} {
        set type [lindex $rows_table $r 0]
        set up [expr {$r % 2}]
        set supply [expr {$type eq "pmos" ? "VDD" : "VSS"}]
        foreach device [row_devices $r] {
            lassign $device x name w left gate right l
            if {$name eq "GAP"} { continue }
            set offset [expr {$l / 2.0 + 0.19}]
            lassign [device_heights $up $w $top($r) $bottom($r)] centre gate_y via_y
            place [device_cell sg13_lv_$type w $w l $l nf 1 topc $up botc [expr {!$up}] guard 0 \
                viasrc 0 viadrn 0 viagate 0 doports 0] $x $centre
            patch metal1 $x $gate_y 0.3 0.3
            if {$w < 1} {
                foreach side {-1 1} {
                    set xs [expr {$x + $side * $offset}]
                    if {$up} {
                        rect metal1 [expr {$xs - 0.13}] [expr {$via_y - 0.15}] [expr {$xs + 0.13}] $centre
                    } else {
                        rect metal1 [expr {$xs - 0.13}] $centre [expr {$xs + 0.13}] [expr {$via_y + 0.15}]
                    }
                }
            }
            if {$dummy} {
                # Gate, source and drain on one metal1 piece, on to the row's tap
                rect metal1 [expr {$x - $offset - 0.13}] [expr {min($gate_y, $via_y, $tap($r)) - 0.15}] \
                    [expr {$x - $offset + 0.13}] [expr {max($gate_y, $via_y, $tap($r)) + 0.15}]
                rect metal1 [expr {$x - $offset - 0.13}] [expr {$via_y - 0.15}] [expr {$x + $offset + 0.13}] [expr {$via_y + 0.15}]
                rect metal1 [expr {$x - $offset - 0.13}] [expr {$gate_y - 0.15}] $x [expr {$gate_y + 0.15}]
            } elseif {$up} {
                set t [lane_y [expr {$r + 1}] $gate $x]
                rect metal2 [expr {$x - 0.1}] [expr {$gate_y - 0.15}] [expr {$x + 0.1}] [expr {$t + 0.15}]
                patch via1 $x $gate_y 0.2 0.2
                patch via2 $x $t 0.2 0.2
                foreach net [list $left $right] side {-1 1} {
                    set xs [expr {$x + $side * $offset}]
                    if {$net eq $supply} {
                        rect metal1 [expr {$xs - 0.13}] [expr {$tap($r) - 0.2}] [expr {$xs + 0.13}] $via_y
                        continue
                    }
                    set t [lane_y $r $net $xs]
                    narrow_stack $xs $via_y {1 2 3 4} [expr {$w < 1 ? -1 : 1}]
                    rect metal4 [expr {$xs - 0.1}] [expr {$t - 0.15}] [expr {$xs + 0.1}] [expr {$via_y + 0.15}]
                    patch via3 $xs $t 0.2 0.2
                }
            } else {
                set t [lane_y $r $gate $x]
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
                    set t [lane_y [expr {$r + 1}] $net $xs]
                    rect metal2 [expr {$xs - 0.1}] [expr {$via_y - 0.15}] [expr {$xs + 0.1}] [expr {$t + 0.15}]
                    patch via1 $xs $via_y 0.2 0.2
                    patch via2 $xs $t 0.2 0.2
                }
            }
        }
    }

    # TAPS
    # Substrate taps for the NMOS rows, well taps for the PMOS rows, each strip to the supply
    # trunks on both sides
    for {set r 0} {$r < $rows} {incr r} {
        set y $tap($r)
        set type [lindex $rows_table $r 0]
        set left $row_left($r)
        set right $row_right($r)
        if {$type eq "pmos"} {
            rect nsd $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
            rect nsc [expr {$left + 0.1}] [expr {$y - 0.15}] [expr {$right - 0.1}] [expr {$y + 0.15}]
            # One well over consecutive PMOS rows
            set well_bottom [expr {min($y - 0.55, $bottom($r) - 0.3)}]
            set well_top [expr {max($y + 0.55, $top($r) + 0.3)}]
            if {$r + 1 < $rows && [lindex $rows_table [expr {$r + 1}] 0] eq "pmos"} {
                set well_top $bottom([expr {$r + 1}])
            }
            rect nwell [expr {$left - 0.6}] $well_bottom [expr {$right + 0.6}] $well_top
        } else {
            rect psd $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
            rect psc [expr {$left + 0.1}] [expr {$y - 0.15}] [expr {$right - 0.1}] [expr {$y + 0.15}]
        }
        set supply [expr {$type eq "pmos" && !$dummy ? "VDD" : "VSS"}]
        set xs [trunk_x $supply]
        rect metal1 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs 1] + 0.2}] [expr {$y + 0.2}]
        foreach x $xs {
            via_stack $x $y metal1 metal4 0.2
        }
    }
    if {$dummy} {
        # Every tap on the VSS trunks, which the array ties to its ground
        foreach x [trunk_x VSS] {
            rect metal4 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
        }
        return $height
    }

    # TRACKS
    # A crossing pair changes tracks 0.3 um either side of the centre line, the lower net's
    # link on metal4 and the upper one's on metal2.
    for {set c 0} {$c <= $rows} {incr c} {
        foreach net $nets($c) {
            set y $track($c,$net)
            lassign $span($c,$net) low high
            if {[info exists twisted($c,$net)]} {
                set other_y $track($c,[image $net])
                set left [expr {$cmp_centre - 0.3}]
                set right [expr {$cmp_centre + 0.3}]
                rect metal3 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$left + 0.15}] [expr {$y + 0.1}]
                rect metal3 [expr {$right - 0.15}] [expr {$other_y - 0.1}] [expr {$high + 0.15}] [expr {$other_y + 0.1}]
                set metal [expr {$y < $other_y ? 4 : 2}]
                set via [expr {$metal == 4 ? 3 : 2}]
                patch via$via $left $y 0.2 0.2
                patch via$via $right $other_y 0.2 0.2
                rect metal$metal [expr {$left - 0.1}] [expr {min($y, $other_y) - 0.15}] [expr {$left + 0.1}] [expr {max($y, $other_y) + 0.15}]
                rect metal$metal [expr {$left - 0.15}] [expr {$other_y - 0.1}] [expr {$right + 0.15}] [expr {$other_y + 0.1}]
            } elseif {$high - $low < 0.42} {
                # A track that only turns a corner is a square pad of the minimum area
                patch metal3 [expr {($low + $high) / 2.0}] $y [expr {max(0.38, $high - $low + 0.3)}] 0.38
            } else {
                rect metal3 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
            }
            if {[info exists trunk($net)]} {
                foreach x $trunk($net) {
                    patch via3 $x [lane_y $c $net $x] 0.2 0.2
                }
            }
        }
    }

    # TRUNKS
    foreach net [array names trunk] {
        if {[info exists inner($net)]} {
            foreach x $trunk($net) {
                set ys [lmap c $channels($net) {lane_y $c $net $x}]
                rect metal4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
                    [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            }
        } else {
            foreach x $trunk($net) {
                rect metal4 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
            }
        }
    }

    # PORTS
    foreach net [lsort -unique [join $cmp_ports]] {
        pin $net metal4 [lindex $trunk($net) 0] 0.2
    }
    return $height
}
