# The logic block's pins, all on its lower edge at 2.76 um pitch on met2 tracks, in the order in
# which the macro's channel takes them: the core's and bruma_pwr's enables to the left, the
# inputs from bruma_por and bruma_uvlo, then EN, CLK and READY toward the macro's right edge.
set x 5.29
foreach pin {bias_en ss_en ss_done por_n vgood en clk ready} {
  place_pin -pin_name $pin -layer met2 -location [list $x 0.5] -pin_size {0.28 1.0}
  set x [expr {$x + 2.76}]
}
