BRUMA hard macro wake-up and power-down, logic block in transistors
.include $ROOT/benches/bruma_bench.inc
.csparam vhalf={vdd/2}

* SOLVER
* The logic block's devices switch at every clock edge until READY. KLU runs
* the whole macro 1.6 times faster, and a truncation tolerance of 20 halves the
* timepoints. Device bypass must stay off: with it the counter's flip-flops
* skipped 16 counts in 60 clocks at ss_hot (logic block alone, default
* tolerance), and one at ff_hot on the whole extraction with a tolerance of 20.
.option klu
.option bypass=0
.option trtol=20

* SUPPLY, REFERENCE, CLOCK
VIN vin 0 {vdd}
VREFS vrefs 0 0.7
RREF vrefs vref 10k
VCLKS clks 0 PULSE(0 {vdd} 5n 1n 1n 9n 20n)
RCLK clks clk 50

* ENABLE
* Up at 0.1 us, down at 8.3 us, 0.5 us after READY. The clock toggles the CLK
* pin throughout, and every edge costs timepoints, so the run ends 1.4 us after
* EN falls, once READY is down and the output is falling.
VENS ens 0 PWL(0 0 0.1u 0 0.101u {vdd} 8.3u {vdd} 8.301u 0)
REN ens en 50

XTOP vin 0 vref vout en clk ready bruma_macro

* LOAD
* 0.1 mA at 1.40 V and no capacitance, where coupling from the enables to PG shows most
RLOAD vout 0 14k

.control
save vout en ready xtop.ss_en xtop.ss_done
tran 1n 9.7u 0 2n
meas tran m_en when v(en)=vhalf rise=1
meas tran m_ready when v(ready)=vhalf rise=1
meas tran m_ss when v(xtop.ss_en)=vhalf rise=1
meas tran m_done when v(xtop.ss_done)=vhalf rise=1
meas tran m_vready find v(vout) when v(ready)=vhalf rise=1
meas tran m_vsettled avg v(vout) from=7.95u to=8.3u
meas tran m_peak max v(vout) from=0 to=9.7u
meas tran m_ready_off max v(ready) from=9.3u to=9.7u
meas tran m_vout_off avg v(vout) from=9.3u to=9.7u

* SCHEDULE
* 256 clocks from SS_EN to SS_DONE and 64 from SS_DONE to READY, to within half
* a clock, or the transistor-level counter has skipped
let ss_clocks = (m_done - m_ss) / 20e-9
let ready_clocks = (m_ready - m_done) / 20e-9
print ss_clocks ready_clocks
if abs(m_vsettled - vout_nom) > vout_tol
  echo "BRUMA not alive"
else
  if abs(ss_clocks - 256) > 0.5 | abs(ready_clocks - 64) > 0.5
    echo "BRUMA schedule broken"
  else
    * POWER-DOWN
    * READY has fallen and the pull-down has the output 0.1 V below its settled value. Cc
    * holds PG down while VOUT falls, so PG reaches VIN only about 7 us after EN falls at the
    * slow corners, and the run does not wait for it.
    if m_ready_off > 0.05 | m_vout_off > m_vsettled - 0.1
      echo "BRUMA not powered down"
    else
      let t_ready_us = (m_ready - m_en) * 1e6
      let err_ready_pct = abs(m_vready / m_vsettled - 1) * 100
      let peak_v = m_peak
      print t_ready_us err_ready_pct peak_v
    end
  end
end
.endc
.end
