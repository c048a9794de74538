current_design liftick_ctrl

# clocks at their fastest: ref4 at the top of the usable reference, fb4 in the band search
create_clock -name ref4 -period 12.49 [get_ports ref4]
create_clock -name fb4 -period 10.67 [get_ports fb4]
create_clock -name pclk -period 20.0 [get_ports pclk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Before the tree the clocks are ideal with an estimate of its latency. The flow sets
# ::clock_tree_built once the tree is built and reads this file again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
} else {
  set_clock_latency 0.4 [all_clocks]
}

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port groups
set analog_inputs [get_ports {ref4 fb4 wide}]
set control_inputs [get_ports {en rst_n}]
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set ref4_outputs [get_ports {lock bias_en band[*] preset realign}]
set fb4_outputs [get_ports dis]
set bus_outputs [get_ports {prdata[*]}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $analog_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $control_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports pclk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $bus_inputs
set_load 0.01 $ref4_outputs
set_load 0.01 $fb4_outputs
set_load 0.02 $bus_outputs

# wide leaves the window through a flop on ref4's falling edge and an inverter
set_input_delay -clock ref4 -clock_fall -max 2.0 [get_ports wide]
set_input_delay -clock ref4 -clock_fall -min 0.2 [get_ports wide]

# register bus
set_input_delay -clock pclk -max 8.0 $bus_inputs
set_input_delay -clock pclk -min 1.0 $bus_inputs
set_output_delay -clock pclk -max 8.0 $bus_outputs
set_output_delay -clock pclk -min 0.0 $bus_outputs

# level shifters into the analog blocks
set_output_delay -clock ref4 -max 2.0 $ref4_outputs
set_output_delay -clock ref4 -min 0.0 $ref4_outputs
set_output_delay -clock fb4 -max 2.0 $fb4_outputs
set_output_delay -clock fb4 -min 0.0 $fb4_outputs

# Every crossing but arm lands on two flops. The bound keeps the bits of one word, Gray count or
# toggle within half an fb4 period of each other, so that a sample holds at most one change.
set crossing_bound 5.0

# en and rst_n are asynchronous: each domain takes them through its own synchroniser
set_input_delay -clock ref4 0.0 $control_inputs
set_max_delay $crossing_bound -ignore_clock_latency -from $control_inputs
set_false_path -hold -from $control_inputs

# Gray counts and the loss toggle, one bit changing per edge
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks fb4] -to [get_clocks ref4]
set_false_path -hold -from [get_clocks fb4] -to [get_clocks ref4]

# the watched toggle and the acknowledgement on two flops, and arm, which changes only while fb4
# is stopped
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ref4] -to [get_clocks fb4]
set_false_path -hold -from [get_clocks ref4] -to [get_clocks fb4]

# status words and reference flags, passed on after two equal samples
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ref4] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks ref4] -to [get_clocks pclk]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks fb4] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks fb4] -to [get_clocks pclk]

# the control word, passed on after two equal samples
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks ref4]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks ref4]
