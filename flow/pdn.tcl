# The logic block's own grid: met1 rails, a ring on met3 and met4, and met4 straps. The macro
# feeds the ring's met4 sides by straps of their own from the VIN and VSS pins, so the logic's
# switching current does not flow in the core's supply. Nothing is drawn on met5, which the
# chip keeps over the macro.

# global_connect skips cells that are not to be touched, as the SDC marks the pin cells
set pin_cells [get_cells {clock_gate bias_en_buffer ss_en_buffer ss_done_buffer ready_buffer}]
unset_dont_touch $pin_cells
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_dont_touch $pin_cells

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
# 0.5 um rings carry 3.4 mA on met3 and met4 at 90 C, far above the logic's average current
add_pdn_ring -grid {grid} -layers {met3 met4} -widths {0.5 0.5} -spacings {0.3 0.3} \
  -core_offsets {0.7 0.7}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {met4} -width {0.8} -pitch {13.6} -offset {3.0} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met3 met4}
