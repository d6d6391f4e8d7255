BRUMA output noise
.include $ROOT/benches/bruma_bench.inc
.include $ROOT/cells/bruma_core.spice

* SUPPLY AND REFERENCE
* The reference is outside the macro, so its source impedance is noiseless here
VIN vin 0 {vdd}
VREFS vrefs 0 DC 0.7 AC 1
RREF vrefs vref 10k noisy=0

* REGULATOR
* bruma_ldo at the top level, so that probes into the core reach its extraction
XCORE vin 0 vin vin vin fb vref_ss pg vout ibl bruma_core
XPASS vin 0 pg vout ibl bruma_pass
XFB vout 0 fb bruma_fb
XPWR vin 0 pg vout vref vref_ss vin vin bruma_pwr

* LOAD
ILOAD vout 0 {iload}
CLOAD vout 0 0

.control
op
let vout_op_v = v(vout)
let ibias_ua = v(xcore.xbias.rs) / rs_ohm * 1e6
print vout_op_v ibias_ua
if abs(vout_op_v - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  noise v(vout) VREFS dec 40 10 100k
  setplot noise1
  wrdata output_noise.dat onoise_spectrum
end
.endc
.end
