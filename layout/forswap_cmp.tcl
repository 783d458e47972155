set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set gds $root/build/layout/forswap_cmp.gds

# Magic stays at its prompt after an error in batch, so every error ends the run instead.
if {[catch {
    source $here/devices.tcl
    source $here/cmp.tcl
    drc off
    set height [comparator forswap_cmp outer]
    puts "forswap_cmp: [format %.2f $cmp_width] x [format %.2f $height] um"
    file mkdir [file dirname $gds]
    gds write $gds
} message]} {
    puts stderr "forswap_cmp: $message"
    exit 1
}
quit -noprompt
