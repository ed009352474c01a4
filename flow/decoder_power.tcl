# Pohvim decoder power

# Load the synthesised decoder and its constraints
read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design pvs_decoder
read_sdc $::env(POWER_SDC)

# Stand in for the clock tree
# The free clock reaches the 35 registers and the 64 row gates. It is built here as the
# flow builds it, from the flow's clock buffer with five sinks a leaf, upper buffers of up
# to eight and 12 fF of wire a net. The rows' gated clocks are left as the netlist has them.
set buffer_cell [get_lib_cells */$::env(POWER_CLOCK_BUFFER)]
set sinks [get_pins -of_objects [get_nets clk] -filter "direction == input"]
set fanout 5
set level 0
while {[llength $sinks] > 1} {
  set drivers {}
  for {set first 0} {$first < [llength $sinks]} {incr first $fanout} {
    set name clock_tree_${level}_[expr {$first / $fanout}]
    make_instance $name $buffer_cell
    make_net ${name}_net
    foreach pin [lrange $sinks $first [expr {$first + $fanout - 1}]] {
      disconnect_pin clk $pin
      connect_pin ${name}_net $pin
    }
    connect_pin ${name}_net $name/X
    connect_pin clk $name/A
    set_load $::env(POWER_CLOCK_WIRE_PF) [get_nets ${name}_net]
    lappend drivers [get_pins $name/A]
  }
  set sinks $drivers
  set fanout 8
  incr level
}
puts "clock tree: [llength [get_cells clock_tree_*]] buffers of $::env(POWER_CLOCK_BUFFER) in $level levels"
set_propagated_clock [all_clocks]

# Set the switching activity of one state change a clock
# A new state every cycle toggles each state bit with probability 1/2, hence 0.5
# transitions a clock at 50 % duty. Apply and the reset are held high, and the write
# port is idle (wr_en, wr_addr and wr_data low). OpenSTA propagates these through the
# logic, the registers and the row gates, so the gated clocks and the table hold still
# and the output register follows the read of the table.
set_power_activity -input_ports [get_ports {state[*]}] -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports {apply rst_n}] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {wr_en wr_addr[*] wr_data[*]}] -activity 0 -duty 0

# Report the power by group
report_power -digits 6
set power [sta::design_power [sta::cmd_scene]]
puts "decoder_power_w = [lindex $power 3]"
