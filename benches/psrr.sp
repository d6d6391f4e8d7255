BRUMA supply rejection
.include $ROOT/benches/bruma_bench.inc
.include $ROOT/cells/bruma_core.spice
.include $ROOT/cells/bruma_ldo.spice

* SUPPLY AND REFERENCE
VIN vin 0 DC {vdd} AC 1
VREFS vrefs 0 0.7
RREF vrefs vref 10k

XLDO vin 0 vref vout vin vin vin bruma_ldo

* LOAD
ILOAD vout 0 {iload}
CLOAD vout 0 0

.control
save vout xldo.xcore.xbias.rs
op
let vout_op_v = v(vout)
let ibias_ua = v(xldo.xcore.xbias.rs) / rs_ohm * 1e6
print vout_op_v ibias_ua
if abs(vout_op_v - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  ac dec 40 100 100meg
  let ratio = v(vout)
  wrdata supply_gain.dat ratio
end
.endc
.end
