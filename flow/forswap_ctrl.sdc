current_design forswap_ctrl

# CORNER
# OpenSTA applies one set of port delays to every corner of a session, and
# the co-simulated delay differs by corner. The flow's own session, with both
# corners loaded, therefore holds the outputs to the slow value, and the
# routed database is timed again one corner at a time with FORSWAP_CORNER set,
# where the fast Liberty meets the fast value. tlogic is the co-simulation's
# delay at ss_hot and ss_cold (slow), ff_cold (fast) and tt (typical), and the
# derate below applies to it. The typical run only reads the outputs, so it
# keeps the slow enable lead.
if {[info exists ::env(FORSWAP_CORNER)] && $::env(FORSWAP_CORNER) eq "fast"} {
  set tlogic 0.60
  set enable_lead 0.24
} elseif {[info exists ::env(FORSWAP_CORNER)] && $::env(FORSWAP_CORNER) eq "typical"} {
  set tlogic 0.80
  set enable_lead 0.58
} else {
  set tlogic 1.35
  set enable_lead 0.58
}

# CLOCK
# Registers capture on both edges, so the half-cycle paths (rising to
# falling and back) are the binding ones. CLK may be 5% off 50% duty, so
# those crossings lose 0.2 ns of setup.
set period 4.0
set duty_error 0.2
create_clock -name CK -period $period [get_ports ck]
set_clock_uncertainty -setup $duty_error -rise_from [get_clocks CK] -fall_to [get_clocks CK]
set_clock_uncertainty -setup $duty_error -fall_from [get_clocks CK] -rise_to [get_clocks CK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set bank_inputs [get_ports {pa[*] na[*] ma rana pb[*] nb[*] mb ranb}]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports ck]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports en]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y $bank_inputs
set_load 0.005 [all_outputs]

# OUTPUTS
# Each output must settle within tlogic of the edge that launched it, seen
# at the ck port. Referencing both edges makes the nearest following edge
# the capture, half a period less the duty error away, so the delay below
# leaves exactly tlogic.
set output_budget [expr {$period / 2.0 - $duty_error - $tlogic}]
set_output_delay -max $output_budget -clock CK [all_outputs]
set_output_delay -max $output_budget -clock CK -clock_fall -add_delay [all_outputs]

# The outputs have no hold bound. ODD was the only one sampled inside the
# macro, and forswap_ready now keeps its own armed channel, so ODD is the
# controller's bookkeeping only.

# BANK INPUTS
# A bank bit is set whenever its comparator decides, so it has no edge
# relation to CK, and each one goes through two flip-flops. A parent decides
# at least one search step (0.5 ns at tt) before its child, so bounding every
# bit's path to its first flip-flop below that keeps a sample from showing a
# child resolved while its parent is still open.
set_input_delay 0 -clock CK $bank_inputs
set_input_delay 0 -clock CK -clock_fall -add_delay $bank_inputs
set_max_delay 0.5 -ignore_clock_latency -from $bank_inputs
set_false_path -hold -from $bank_inputs

# ENABLE
# EN low stops CK at the clock gate and resets every register at once. When
# EN rises the gate passes no edge until its enable has come through a
# dlygate4sd1 and met the gate's setup, so the release leads the first
# rising edge at the ck port by that delay, the setup, the gate's clock to
# GCLK and the buf_8 (0.61 ns in the slow Liberty and 0.25 ns in the fast,
# less 5%). CK starts with a whole pulse, so the falling-edge registers see
# their first edge half a period later, and the release follows no edge.
set_input_delay [expr {$period - $enable_lead}] -clock CK [get_ports en]
set_multicycle_path 2 -setup -from [get_ports en] -fall_to [get_clocks CK]
set_false_path -hold -from [get_ports en]
set_false_path -from [get_ports en] -to [all_outputs]
