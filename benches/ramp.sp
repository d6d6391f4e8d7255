BRUMA wake-up with EN tied to VIN while VIN ramps over 100 us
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

* SUPPLY RAMP
* VIN rises from 0 at 1 us to the corner's vdd at 101 us and holds. On this
* ramp the power-on reset releases near 1.6 V at tt, later than on a slow one,
* so the wake can end well after the ramp.
VIN vin 0 PWL(0 0 1u 0 101u {vdd})
VREFS vrefs 0 0.7
RREF vrefs vref 10k
REN vin en 50

* CLOCK
* The pin swings from 0 to VIN, so the pulse is scaled by the ramp
VCLKP clkp 0 PULSE(0 1 5n 1n 1n 9n 20n)
BCLK clks 0 V=v(clkp)*v(vin)
RCLK clks clk 50

XTOP vin 0 vref vout en clk ready bruma

* LOAD
RLOAD vout 0 {1.4/iload}
CLOAD vout 0 {cload}

.control
save vin vout ready v.xtop.xldo.vibl#branch
tran 1n 135u 0 2n
meas tran m_ready when v(ready)=vhalf rise=1
meas tran m_vready find v(vout) when v(ready)=vhalf rise=1
meas tran m_vin_ready find v(vin) when v(ready)=vhalf rise=1
meas tran m_vsettled avg v(vout) from=134u to=135u
meas tran m_ready_end min v(ready) from=134u to=135u
meas tran m_peak max v(vout) from=0 to=135u
meas tran m_ibl find i(v.xtop.xldo.vibl) at=135u
let ibias_ua = m_ibl / ibl_units * 1e6
print ibias_ua
if abs(m_vsettled - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6 | m_ready_end < vhalf
  echo "BRUMA not alive"
else
  let err_ready_pct = abs(m_vready / m_vsettled - 1) * 100
  let peak_v = m_peak
  let vin_ready_v = m_vin_ready
  print err_ready_pct peak_v vin_ready_v
end
.endc
.end
