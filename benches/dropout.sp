BRUMA output at 5 mA and low input
.include $ROOT/benches/bruma_bench.inc
.include $ROOT/cells/bruma_core.spice
.include $ROOT/cells/bruma_ldo.spice

* SUPPLY AND REFERENCE
VIN vin 0 {vdd}
VREFS vrefs 0 0.7
RREF vrefs vref 10k

XLDO vin 0 vref vout vin vin vin bruma_ldo

* LOAD
ILOAD vout 0 {iload}
CLOAD vout 0 20p

.control
save vout xldo.xcore.xbias.rs
tran 10n 20u
meas tran m_vout avg v(vout) from=18u to=20u
meas tran m_rs_end find v(xldo.xcore.xbias.rs) at=20u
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
