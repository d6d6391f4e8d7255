BRUMA quiescent current after a sequenced wake-up, no external load
.model bruma_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/bruma_seq.vvp"]
.model bruma_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bruma_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.include $ROOT/benches/bruma_bench.inc
.include $ROOT/cells/bruma_core.spice
.include $ROOT/benches/bruma_ldo_probe.inc
.include $ROOT/cells/bruma.spice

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
VENS ens 0 PWL(0 0 0.5u 0 0.501u {vdd})
REN ens en 50

XTOP vin 0 vref vout en clk ready bruma
CLOAD vout 0 0

.control
save vout vin#branch vrefs#branch vens#branch v.xtop.xldo.vibl#branch
tran 1n 16u 0 2n
meas tran m_vout avg v(vout) from=12u to=16u
meas tran m_ibl find i(v.xtop.xldo.vibl) at=16u
meas tran m_ivin avg i(vin) from=12u to=16u
meas tran m_ivref avg i(vrefs) from=12u to=16u
meas tran m_iven avg i(vens) from=12u to=16u
let ibias_ua = m_ibl / ibl_units * 1e6
print ibias_ua
if abs(m_vout - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  * every source that feeds the macro: the supply, the reference and the enable pin
  let iq_analog_ua = (abs(m_ivin) + abs(m_ivref) + abs(m_iven)) * 1e6
  print iq_analog_ua
end
.endc
.end
