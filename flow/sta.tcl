# Pohvim decoder corner timing

# Load one corner's cells and the routed netlist
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design pvs_decoder
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report unconstrained paths and the worst paths
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock -fields {slew capacitance fanout}
report_checks -path_delay min -format full_clock -fields {slew capacitance fanout}

# Report hold from the table to the output register
# A row written at an edge changes its latches on that edge's gated clock, which the
# output register must not take until the next.
set latch_outputs [get_pins -of_objects [get_cells -filter "ref_name == sg13g2_dlhrq_1"] -filter "direction == output"]
report_checks -path_delay min -through $latch_outputs -format full_clock -fields {slew capacitance fanout}
report_tns
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures
puts "clock_period_ns = [get_property [get_clocks clk] period]"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
