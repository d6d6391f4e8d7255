current_design bruma_seq

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# CLK comes through the and2 gate at the pin. EN, the power-on reset and
# VGOOD are taken as driven by a buf_2, and each output drives one buf_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en por_n vgood}]
set_load 0.005 [all_outputs]

# EN, the power-on reset and VGOOD are asynchronous. Their release reaches
# the flops through a synchroniser, so only a bound on the reset path is kept.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {en por_n vgood}]
set_false_path -hold -from [get_ports {en por_n vgood}]

# The outputs reach the analog blocks through buf_2 cells. A budget of a
# fifth of the period keeps their paths timed.
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
