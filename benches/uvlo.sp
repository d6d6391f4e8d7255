BRUMA VIN-good comparator thresholds and low-supply behaviour
.include $ROOT/benches/bruma_bench.inc

* SUPPLY
* Up from 0 V at 10 mV/us to 1.50 V, through the thresholds at 0.25 mV/us to
* 1.70 V and down to 1.40 V, then to the corner's supply for the currents.
* At 0.25 mV/us the comparator's delay moves each threshold by under 1 mV.
.param slope=250 t_low=150u
.param t_high={t_low + 0.2 / slope} t_back={t_high + 0.3 / slope}
.param t_vdd={t_back + 20u} t_off={t_vdd + 30u} t_end={t_off + 50u}
.csparam t_low={t_low}
.csparam t_high={t_high}
.csparam t_off={t_off}
.csparam t_end={t_end}
VVIN vins 0 PWL(0 0 {t_low} 1.5 {t_high} 1.7 {t_back} 1.4 {t_vdd} {vdd})
RVIN vins vin 10
VMVIN vin vin_pin 0

* REFERENCE AND ENABLE
* EN follows VIN until t_off, then drops to 0 V for the power-down current
VREFS vrefs 0 0.7
RREF vrefs vref 10k
VENS vin ens PWL(0 0 {t_off} 0 {t_off+1u} {vdd})
REN ens en 50

XUVLO vin_pin 0 en vref vgood bruma_uvlo

* LOAD
XBUF vgood 0 0 vin vin vgood_buf sky130_fd_sc_hd__buf_2

.control
save v(vin) v(vgood) vmvin#branch vens#branch

* DC SWEEP
dc vvin 0.8 1.5 0.01
let good_dc = v(vgood) gt v(vin) / 2
let count_dc = floor(mean(good_dc) * length(good_dc) + 0.5)

* TRANSIENT
tran 1u $&t_end 0 1u
let margin = v(vgood) - v(vin) / 2
let rise_v = 0
let fall_v = 0
meas tran rise_v find v(vin) when margin=0 rise=1 td=$&t_low
meas tran fall_v find v(vin) when margin=0 fall=1 td=$&t_high
let t_on = t_off - 10u
let t_settled = t_end - 10u
meas tran ivin_on avg i(vmvin) from=$&t_on to=$&t_off
meas tran ien_on avg i(vens) from=$&t_on to=$&t_off
meas tran ivin_off avg i(vmvin) from=$&t_settled to=$&t_end
meas tran ien_off avg i(vens) from=$&t_settled to=$&t_end

* Up-ramp samples every 10 mV from 0.80 to 1.50 V, which the 1 us grid and the
* 10 mV/us ramp put at indices 80 to 150
linearize v(vgood) v(vin)
let good_tran = v(vgood)[80,150] gt v(vin)[80,150] / 2
let count_tran = floor(mean(good_tran) * length(good_tran) + 0.5)
setplot tran1

let false_good = dc1.count_dc + tran2.count_tran
print false_good
if rise_v > 0
  print rise_v
end
if fall_v > 0
  print fall_v
end
if rise_v > 0 & fall_v > 0
  let hysteresis_mv = (rise_v - fall_v) * 1000
  print hysteresis_mv
end
let i_on_ua = (ivin_on + ien_on) * 1e6
let i_off_ua = (ivin_off + ien_off) * 1e6
print i_on_ua i_off_ua
.endc
.end
