BRUMA wake-up, power-down and second wake, whole circuit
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

* SUPPLY, REFERENCE, CLOCK
VIN vin 0 {vdd}
VREFS vrefs 0 0.7
RREF vrefs vref 10k
VCLKS clks 0 PULSE(0 {vdd} 5n 1n 1n 9n 20n)
RCLK clks clk 50

* ENABLE
* Up at 1 us, down at 12 us, up again 2 us later
VENS ens 0 PWL(0 0 1u 0 1.001u {vdd} 12u {vdd} 12.001u 0 14u 0 14.001u {vdd})
REN ens en 50

XTOP vin 0 vref vout en clk ready bruma

* LOAD
RLOAD vout 0 {1.4/iload}
CLOAD vout 0 {cload}

.control
save vout ready en xtop.ss_en v.xtop.xldo.vibl#branch
tran 1n 25u 0 2n
meas tran m_en1 when v(en)=vhalf rise=1
meas tran m_en2 when v(en)=vhalf rise=2
meas tran m_ready1 when v(ready)=vhalf rise=1
meas tran m_ready2 when v(ready)=vhalf rise=2
meas tran m_vready1 find v(vout) when v(ready)=vhalf rise=1
meas tran m_vready2 find v(vout) when v(ready)=vhalf rise=2
meas tran m_vsettled1 avg v(vout) from=11.5u to=12u
meas tran m_vsettled2 avg v(vout) from=24.5u to=25u
meas tran m_peak max v(vout) from=0 to=25u
meas tran m_ss1 when v(xtop.ss_en)=vhalf rise=1
meas tran m_ss2 when v(xtop.ss_en)=vhalf rise=2
meas tran m_ven1 find v(vout) when v(en)=vhalf rise=1
meas tran m_ven2 find v(vout) when v(en)=vhalf rise=2
meas tran m_pre1 max v(vout) from=$&m_en1 to=$&m_ss1
meas tran m_pre2 max v(vout) from=$&m_en2 to=$&m_ss2
meas tran m_ibl find i(v.xtop.xldo.vibl) at=25u
let ibias_ua = m_ibl / ibl_units * 1e6
print ibias_ua

let t_ready_us = (m_ready1 - m_en1) * 1e6
if m_ready2 - m_en2 > m_ready1 - m_en1
  let t_ready_us = (m_ready2 - m_en2) * 1e6
end
let err_ready_pct = abs(m_vready1 / m_vsettled1 - 1) * 100
if abs(m_vready2 / m_vsettled2 - 1) * 100 > err_ready_pct
  let err_ready_pct = abs(m_vready2 / m_vsettled2 - 1) * 100
end
let peak_v = m_peak

* GLITCH BEFORE SOFT-START
* The output's rise between EN and SS_EN, above its value at EN, worst of both wakes
let glitch_mv = (m_pre1 - m_ven1) * 1e3
if (m_pre2 - m_ven2) * 1e3 > glitch_mv
  let glitch_mv = (m_pre2 - m_ven2) * 1e3
end
let vout_v = m_vsettled2

if abs(m_vsettled1 - vout_nom) > vout_tol | abs(m_vsettled2 - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  print t_ready_us err_ready_pct peak_v vout_v glitch_mv
  wrdata wake.dat v(vout) v(en) v(ready)
end
.endc
.end
