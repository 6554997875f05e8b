current_design lomrin_ctrl

# ckl, the gated clock of the phases block: high is phase 1
create_clock -name ckl -period 500.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks ckl]

# the phases block, the comparator latch and the pads drive about as an inv_2
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# minimum input inverters of caldac and hold, their wiring and the pins
set_load 0.02 [all_outputs]

# The comparator strobes a few ns after the falling edge of ckl and may take
# most of phase 2 to resolve a sample near its threshold.
set_input_delay -clock ckl -clock_fall -max 200.0 [get_ports comp]
set_input_delay -clock ckl -clock_fall -min 0.0 [get_ports comp]

# The code, H and track must settle before phase 2 starts at the falling
# edge. The early phase 2 ends 0.4 to 0.8 ns after ckl rises (phases
# testbench, ff to ss), so the outputs must not move within 1 ns of that
# edge, or the hold would track an array that is already changing.
set_output_delay -clock ckl -clock_fall -max 20.0 [all_outputs]
set_output_delay -clock ckl -min -1.0 -add_delay [all_outputs]

# rst_n and pd are asynchronous. A release at any edge is harmless, because
# the first edge after it can change wait_count[0] alone, so only the spread
# of the release across the registers is bounded.
set_input_delay -clock ckl 0.0 [get_ports {rst_n pd}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]
