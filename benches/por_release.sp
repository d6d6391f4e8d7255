BRUMA power-on reset release on a 1 ms supply ramp
.include $ROOT/benches/bruma_bench.inc

* SUPPLY
* 0 V to the corner's supply in 1 ms, then held for 0.2 ms
VVIN vins 0 PWL(0 0 1m {vdd} 1.2m {vdd})
RVIN vins vin 10

XPOR vin 0 por_n bruma_por

* LOAD
XBUF por_n 0 0 vin vin por_buf sky130_fd_sc_hd__buf_2

.control
save v(vin) v(por_n)

* A 2 us step moves VIN by at most 4 mV
tran 2u 1.2m 0 2u

* While VIN is low the output inverters have no gain and POR_N sits near half
* of VIN, up to a VIN of 0.2 to 0.75 V over the corners. The search for the
* release therefore starts once POR_N has first been pulled below VIN/4.
let held = v(por_n) - v(vin) / 4
let margin = v(por_n) - v(vin) / 2
meas tran t_held when held=0 fall=1
meas tran release_v find v(vin) when margin=0 rise=1 td=$&t_held
print release_v
.endc
.end
