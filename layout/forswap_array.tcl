set here [file dirname [file normalize [info script]]]

if {[catch {
    source $here/devices.tcl
    source $here/ladder.tcl
    drc off
    ladder

    cellname create forswap_array
    load forswap_array
    box values 0 0 0 0
    place forswap_ladder 0 0

    # COMPARATOR ROW
    # forswap_cmp is being redrawn, so there is no device list for comparator_unit yet and no array is written.
    error "forswap_cmp has no device list yet"
} message]} {
    puts stderr "forswap_array: $message"
    exit 1
}
quit -noprompt
