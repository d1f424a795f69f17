source $::env(SIGSTEP_ROOT)/flow/padding.tcl

# clock nets left unbuffered
# CLK drives the seven gates and the eight ungated registers itself, and each gate drives
# its own bank. A tree's buffers toggle every cycle and cost more power than the skew
# that they remove, which hold repair covers at 50 ns.
set clock_nets [list [get_name [get_nets CLK]]]
set clock_gates [get_cells -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
foreach pin [get_pins -of_objects $clock_gates -filter "direction == output"] {
    lappend clock_nets [get_name [get_nets -of_objects $pin]]
}
set_cts_config -skip_nets $clock_nets
