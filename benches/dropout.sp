BRUMA output at 5 mA and low input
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
ILOAD vout 0 {iload}
CLOAD vout 0 20p

.control
save vout xcore.xbias.rs
tran 10n 20u
meas tran m_vout avg v(vout) from=18u to=20u
meas tran m_rs_end find v(xcore.xbias.rs) at=20u
let ibias_ua = m_rs_end / rs_ohm * 1e6
print ibias_ua
if abs(m_vout - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  let vout_v = m_vout
  print vout_v
end
.endc
.end
