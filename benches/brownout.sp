BRUMA brownout and line steps after one sequenced wake-up
.model bruma_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/bruma_seq.vvp"]
.model bruma_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bruma_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.include $ROOT/benches/bruma_bench.inc
.include $ROOT/cells/bruma_core.spice
.include $ROOT/benches/bruma_ldo_probe.inc
.include $ROOT/cells/bruma.spice
.csparam vhalf={vdd/2}

* DEVICE BYPASS
* The whole macro with the extracted core runs 2.5 times slower than on its
* schematic. Bypass skips a transistor whose voltages moved less than the
* tolerances, which saves a third of the run.
.option bypass=1

* SOLVER
* KLU takes about a fifth off the whole macro's run (the wake bench at tt, 5 mA,
* 100 pF: 131 against 166 CPU-s, with its figures the same to four digits)
.option klu

* SUPPLY
* Brownout: down to 1.45 V from 11 to 12 us, back from 32 to 33 us.
* Line: to 1.65 V at 38 us, a step to 1.98 V and back from 41 to 46 us, then
* 50 mV peak to peak of 1 MHz ripple on 1.65 V from 48 us.
VINDC vindc 0 PWL(0 {vdd} 11u {vdd} 12u 1.45 32u 1.45 33u {vdd} 38u {vdd} 39u 1.65
+ 41u 1.65 42u 1.98 45u 1.98 46u 1.65)
VRIP vin vindc SIN(0 25m 1Meg 48u)
VREFS vrefs 0 0.7
RREF vrefs vref 10k

* CLOCK AND ENABLE
* Both pins swing from 0 to VIN, as driven by logic on the same supply.
* EN rises at 1 us and stays up.
VCLKP clkp 0 PULSE(0 1 5n 1n 1n 9n 20n)
BCLK clks 0 V=v(clkp)*v(vin)
RCLK clks clk 50
VENG eng 0 PWL(0 0 1u 0 1.001u 1)
BEN ens 0 V=v(eng)*v(vin)
REN ens en 50

XTOP vin 0 vref vout en clk ready bruma

* LOAD
RLOAD vout 0 {1.4/iload}
CLOAD vout 0 {cload}

.control
save vin vout ready v.xtop.xldo.vibl#branch
tran 1n 58u 0 2n
meas tran m_vwake avg v(vout) from=10u to=11u
meas tran m_vline avg v(vout) from=37u to=38u
meas tran m_ready_line min v(ready) from=37u to=38u
meas tran m_ibl find i(v.xtop.xldo.vibl) at=38u
let ibias_ua = m_ibl / ibl_units * 1e6
print ibias_ua

* BROWNOUT
* READY's fall is timed from VIN passing 1.55 V, its return from the start of
* VIN's rising edge
meas tran m_vin_low when v(vin)=1.55 fall=1
meas tran m_ready_low when v(ready)=vhalf fall=1
meas tran m_ready_back when v(ready)=vhalf rise=2
meas tran m_vback find v(vout) when v(ready)=vhalf rise=2
meas tran m_peak max v(vout) from=11u to=38u

* LINE
* Each fall of READY from 38 us to the end
let ready_high = v(ready) gt vhalf
let points = length(ready_high)
let before = ready_high[0,points-2]
let after = ready_high[1,points-1]
let later = time[1,points-1] ge 38u
let line_ready_drops = mean(before * (1 - after) * later) * (points - 1)

if abs(m_vwake - vout_nom) > vout_tol | abs(m_vline - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6 | m_ready_line < vhalf
  echo "BRUMA not alive"
else
  let fall_us = (m_ready_low - m_vin_low) * 1e6
  let return_us = (m_ready_back - 32u) * 1e6
  let err_ready_pct = abs(m_vback / m_vline - 1) * 100
  let peak_v = m_peak
  print fall_us return_us err_ready_pct peak_v line_ready_drops
  wrdata brownout.dat v(vin) v(vout) v(ready)
end
.endc
.end
