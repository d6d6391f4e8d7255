BRUMA wake-up with EN held high while VIN ramps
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
* VIN rises over 10 us from 1 us, EN follows it as if tied to VIN
VIN vin 0 PWL(0 0 1u 0 11u {vdd})
VREFS vrefs 0 0.7
RREF vrefs vref 10k
VCLKS clks 0 PULSE(0 {vdd} 5n 1n 1n 9n 20n)
RCLK clks clk 50
REN vin en 50

XTOP vin 0 vref vout en clk ready bruma

* LOAD
RLOAD vout 0 {1.4/iload}
CLOAD vout 0 {cload}

.control
save vout ready v.xtop.xldo.vibl#branch
tran 1n 45u 0 2n
meas tran m_ready when v(ready)=vhalf rise=1
meas tran m_vready find v(vout) when v(ready)=vhalf rise=1
meas tran m_vsettled avg v(vout) from=44u to=45u
meas tran m_ready_end min v(ready) from=44u to=45u
meas tran m_ibl find i(v.xtop.xldo.vibl) at=45u
let ibias_ua = m_ibl / ibl_units * 1e6
print ibias_ua
if abs(m_vsettled - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6 | m_ready_end < vhalf
  echo "BRUMA not alive"
else
  let vout_v = m_vsettled
  let err_ready_pct = abs(m_vready / m_vsettled - 1) * 100
  let t_ready_us = (m_ready - 11u) * 1e6
  print vout_v err_ready_pct t_ready_us
end
.endc
.end
