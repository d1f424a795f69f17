current_design sigstep_ctrl

# clock
set period 50.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# comparator decisions
# The comparators evaluate while CLK is low, so a decision moves no earlier than the
# falling edge and settles within 15 ns of it at the slow corner.
set decisions [get_ports {CMP1 CMP2}]
set_input_delay -clock CLK -max [expr {$period / 2 + 15.0}] $decisions
set_input_delay -clock CLK -min [expr {$period / 2}] $decisions

# asynchronous inputs
# RST_N, CAL_REQ, TEST and CAL_AVG pass through synchronisers, and FORCE_EN and FORCE
# are sampled twice and taken only when both samples agree. Each keeps a bound of one
# period and has no hold check.
set asynchronous [get_ports {RST_N CAL_REQ TEST CAL_AVG FORCE_EN FORCE[*]}]
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# switch controls
# The comparators strobe at the falling edge, so every switch control must be valid
# 5 ns after the rising edge at the CLK pin to leave the DACs 20 ns to settle.
set controls [get_ports {S1_SMP S1_RST S1_HI[*] S1_LO[*] CMP1_EN CMP2_EN AMP ORST S2_TRK
                         S2_HI[*] S2_LO[*] CODE[*]}]
set_output_delay -clock CLK -max [expr {$period - 5.0}] $controls
set_output_delay -clock CLK -min 0.0 $controls

# results, read by the chip's logic at the next rising edge
set results [get_ports {DOUT[*] DVALID CAL[*] CAL_BUSY CAL_RANGE}]
set_output_delay -clock CLK -max [expr {0.2 * $period}] $results
set_output_delay -clock CLK -min 0.0 $results

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
