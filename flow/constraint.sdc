# Pohvim decoder constraints

# Clock at its 100 MHz limit
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drive inputs with the bench's edges
# The function bench drives every input with 50 ps edges.
set_input_transition 0.05 [all_inputs]

# Time the state and write ports
# In the function bench, state changes 1 ns after a rising clock edge (at 6, 16, 26 ns
# against edges at 5, 15, 25 ns) and takes 50 ps, while apply is held high. The bench holds
# the write port low, so it is given the timing of the state port.
set sync_inputs [get_ports {state[*] apply wr_en wr_addr[*] wr_data[*]}]
set_input_delay -clock clk -max 1.05 $sync_inputs
set_input_delay -clock clk -min 1.0 $sync_inputs

# Time the reset release
# The function bench releases rst_n at 2.05 ns, 2.95 ns before the first rising edge at 5 ns.
set_input_delay -clock clk -max 7.05 [get_ports rst_n]
set_input_delay -clock clk -min 7.0 [get_ports rst_n]

# Time the reset release at the table latches
# A latch closes at the fall of its row clock, 5 ns after a write edge, so the release
# at 7 ns is timed against the fall a cycle later, the first close that can follow it.
# Removal stays at the fall 2 ns before the release.
set_multicycle_path -setup 2 -from [get_ports rst_n] -fall_to [get_clocks clk]

# Time the switch codes
# The function bench takes each state's phase over the last 3 ns before the next edge, and
# the macro settles to 1 degree 3.4 ns after its codes change, so the codes must be valid
# 10 - 3 - 3.4 = 3.6 ns after the edge. The analog inputs sample nothing, hence no hold.
set code_outputs [get_ports {sign_i code_i[*] sign_q code_q[*]}]
set_output_delay -clock clk -max 6.4 $code_outputs
set_output_delay -clock clk -min 0.0 $code_outputs

# Time the read-back
# The bench leaves rd_data open. Its reader is taken to be a register on the next edge that
# needs it 1 ns early, as the state port's driver launches 1 ns late.
set_output_delay -clock clk -max 1.0 [get_ports {rd_data[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {rd_data[*]}]

# Load the switch codes
# Each output drives vddd inverters at 1.54 fF per um of 0.13 um gate (the input pin of
# sg13g2_inv_1 in the typical Liberty) and about 100 um of wire (15 fF). A sign feeds two
# 1u/2u inverters in pvs_base (9 fF), code bits 0 to 3 an inverter of 4 x 0.3u/0.4u and
# 4 x 2u/0.13u in pvs_dac (18 fF), and code bits 4 and 5 one four times that (72 fF).
set_load 0.025 [get_ports {sign_i sign_q}]
set_load 0.035 [get_ports {code_i[0] code_i[1] code_i[2] code_i[3]}]
set_load 0.035 [get_ports {code_q[0] code_q[1] code_q[2] code_q[3]}]
set_load 0.090 [get_ports {code_i[4] code_i[5] code_q[4] code_q[5]}]

# Load the read-back
# One register input and its wire.
set_load 0.010 [get_ports {rd_data[*]}]
