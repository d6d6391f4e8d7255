current_design bruma_digital

# CLOCK
# Defined at the clock gate's output, so that the tree starts after the gate and no clock
# buffer toggles in power-down
create_clock -name clk -period 20.0 [get_pins clock_gate/X]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# EN, the power-on reset and VGOOD are taken as driven by a buf_2. Each output
# drives up to 150 um of the macro's met3 and met4 and an analog leaf's gates.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en por_n vgood}]
set_load 0.03 [all_outputs]

# EN, the power-on reset and VGOOD are asynchronous. Their release reaches
# the flops through a synchroniser, so only a bound on the reset path is kept.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {en por_n vgood}]
set_false_path -hold -from [get_ports {en por_n vgood}]

# A budget of a fifth of the period keeps the output paths timed.
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]


# PIN CELLS
# The clock gate and the output buffers stay the cells that the macro's schematic names
set_dont_touch [get_cells {clock_gate bias_en_buffer ss_en_buffer ss_done_buffer ready_buffer}]
