set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set gds $root/build/layout/forswap_ladder.gds

# Magic stays at its prompt after an error in batch, so every error ends the run instead.
if {[catch {
    source $here/devices.tcl
    source $here/ladder.tcl
    drc off
    ladder
    file mkdir [file dirname $gds]
    gds write $gds

    # Magic writes the rppd units without EXTBlock (111/0), so the GDS gets it afterwards.
    exec $env(PYTHON_EXE) $here/extblock.py $gds forswap_ladder
} message]} {
    puts stderr "forswap_ladder: $message"
    exit 1
}
quit -noprompt
