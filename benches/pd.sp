BRUMA power-down current after a wake-up, clock running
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
* Up at 0.5 us, down at 10 us
VENS ens 0 PWL(0 0 0.5u 0 0.501u {vdd} 10u {vdd} 10.001u 0)
REN ens en 50

XTOP vin 0 vref vout en clk ready bruma

* LOAD
RLOAD vout 0 14k
CLOAD vout 0 100p

.control
save vout ready vin#branch vrefs#branch vens#branch v.xtop.xldo.vibl#branch
tran 1n 18u 0 2n
meas tran m_vout_on avg v(vout) from=9.5u to=10u
meas tran m_ibl find i(v.xtop.xldo.vibl) at=10u
meas tran m_vout max v(vout) from=16u to=18u
meas tran m_ready max v(ready) from=16u to=18u
meas tran m_ivin avg i(vin) from=16u to=18u
meas tran m_ivref avg i(vrefs) from=16u to=18u
meas tran m_iven avg i(vens) from=16u to=18u
let ibias_ua = m_ibl / ibl_units * 1e6
print ibias_ua
if abs(m_vout_on - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  if m_vout > 0.05 | m_ready > 0.05
    echo "BRUMA not powered down"
  else
    let ipd_analog_ua = (abs(m_ivin) + abs(m_ivref) + abs(m_iven)) * 1e6
    print ipd_analog_ua
  end
end
.endc
.end
