BRUMA core bias start-up, pass device as its load
.include $ROOT/benches/bruma_bench.inc
.include $ROOT/cells/bruma_core.spice
.include $ROOT/cells/bruma_pass.spice
.include $ROOT/cells/bruma_fb.spice

* SUPPLY AND REFERENCE
VIN vin 0 {vdd}
VREFS vrefs 0 0.7
RREF vrefs vref 10k

* BIAS ENABLE
* Released at 1 us through a kit buffer
VBIAS bias_s 0 PWL(0 0 1u 0 1.001u {vdd})
RBIAS bias_s bias_in 50
XBB bias_in 0 0 vin vin bias_en sky130_fd_sc_hd__buf_2

* CORE AND PASS DEVICE
* bruma_pass loads PG with the pass gate and IBL with the bleed reference, and
* bruma_fb's divider closes the loop on INP. Nothing holds PG at VIN before the release, so the
* pass device is on and VOUT sits near VIN until the amplifier starts.
XCORE vin 0 bias_en bias_en bias_en fb vref pg vout ibl bruma_core
XPASS vin 0 pg vout ibl bruma_pass
XFB vout 0 fb bruma_fb

* LOAD
RLOAD vout 0 14k
CLOAD vout 0 20p

.control
save xcore.xbias.rs
tran 1n 4u 0 5n
meas tran m_rs find v(xcore.xbias.rs) at=4u
let ibias_ua = m_rs / rs_ohm * 1e6
print ibias_ua
if ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  let bias_current = v(xcore.xbias.rs) / rs_ohm
  wrdata bias_start.dat bias_current
end
.endc
.end
