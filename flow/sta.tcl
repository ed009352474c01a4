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

# List the setup check at every endpoint
# OpenSTA gives a latch that borrows a slack of exactly 0, and every table latch borrows,
# because the write word register and the row clock switch on the same edge. Each latch
# check is listed with its max and actual time borrow, so the flow bench can take the
# margin at the closing edge instead.
set endpoints {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 1000000 -endpoint_path_count 1 \
                    -unique_paths_to_endpoint] {
  lappend endpoints [list [$path_end pin] [$path_end check_role] [sta::format_time [$path_end slack] 4] \
                       [$path_end is_latch_check]]
}

# Report each latch after the list is taken, because a new report frees the paths it holds.
# Both edges of a latch input give a slack of 0 when they borrow, so each is reported on
# its own to find the one that borrows the most.
puts "setup_endpoints begin"
foreach endpoint $endpoints {
  lassign $endpoint pin role slack is_latch
  set name [get_full_name $pin]
  if {!$is_latch} {
    puts "$name - $slack - - $role"
    continue
  }
  foreach transition {rise fall} {
    sta::redirect_string_begin
    report_checks -path_delay max -${transition}_to $pin -format full -digits 4
    set text [sta::redirect_string_end]
    if {![regexp -line {^\s*(\S+)\s+slack \(} $text -> slack]} {
      continue
    }
    set max_borrow -
    set borrow -
    regexp -line {^\s*(?:user )?max time borrow\s+(\S+)$} $text -> max_borrow
    regexp -line {^\s*actual time borrow\s+(\S+)$} $text -> borrow
    puts "$name $transition $slack $max_borrow $borrow $role"
  }
}
puts "setup_endpoints end"

# Print the figures
puts "clock_period_ns = [get_property [get_clocks clk] period]"
puts "opensta_setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
