BRUMA load step 0.1 to 5 mA
.include $ROOT/benches/bruma_bench.inc
.include $ROOT/cells/bruma_core.spice

* SUPPLY AND REFERENCE
VIN vin 0 {vdd}
VREFS vrefs 0 0.7
RREF vrefs vref 10k

* REGULATOR
* bruma_ldo at the top level, so that probes into the core reach its extraction
XCORE vin 0 vin vin vin fb vref_ss pg vout ibl bruma_core
XPASS vin 0 pg vout ibl bruma_pass
XFB vout 0 fb bruma_fb
XPWR vin 0 pg vout vref vref_ss vin vin bruma_pwr

* LOAD
* 1 us edges up at 20 us and down at 30 us
ILOAD vout 0 PWL(0 100u 20u 100u 21u 5m 30u 5m 31u 100u)
CLOAD vout 0 {cload}

.control
save vout xcore.xbias.rs
tran 2n 40u 0 5n
meas tran m_vout_pre find v(vout) at=19.9u
meas tran m_rs_pre find v(xcore.xbias.rs) at=19.9u
let ibias_ua = m_rs_pre / rs_ohm * 1e6
print ibias_ua
if abs(m_vout_pre - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  linearize vout
  wrdata step_response.dat vout
end
.endc
.end
