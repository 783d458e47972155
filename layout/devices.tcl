# DRAWING PRIMITIVES

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Centred box of width w and height h
proc patch {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Every metal gets a pad 0.1 um wider than the cut area on each side, which Magic's stacked contacts do not give.
proc via_stack {x y from to {size 0.4}} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set level $first} {$level <= $last} {incr level} {
        patch [lindex $metals $level] $x $y [expr {$size + 0.2}] [expr {$size + 0.2}]
    }
    for {set level $first} {$level < $last} {incr level} {
        patch via[expr {$level + 1}] $x $y $size $size
    }
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# DEVICES

# One cell for each set of parameters, drawn by the kit's generator
proc device_cell {generator args} {
    return [magic::gencell_makecell sg13g2::$generator {*}$args]
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# A copy mirrored left to right, its origin at x
proc place_flipped {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell h child 0 0 parent ${x}um ${y}um
}

# Count copies with origins pitch apart, returning their x in order
proc device_row {cell count x0 y pitch} {
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        place $cell $x $y
        lappend centres $x
    }
    return $centres
}

# Count devices between two dummies, returning the x of all of them
proc row_with_dummies {cell count x0 y pitch} {
    return [device_row $cell [expr {$count + 2}] $x0 $y $pitch]
}

# Every terminal of each end dummy on one metal1 strap, so that LVS drops it
proc dummy_pair {left right y half_width half_height} {
    foreach x [list $left $right] {
        rect metal1 [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
    }
}
