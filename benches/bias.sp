BRUMA bias start-up from power-down
.include $ROOT/benches/bruma_bench.inc
.include $ROOT/cells/bruma_core.spice

* SUPPLY AND REFERENCE
VIN vin 0 {vdd}
VREFS vrefs 0 0.7
RREF vrefs vref 10k

* CONTROLS
* Bias released at 1 us, soft-start at 3 us, bypass at 9 us, each through a kit buffer
VBIAS bias_s 0 PWL(0 0 1u 0 1.001u {vdd})
RBIAS bias_s bias_in 50
XBB bias_in 0 0 vin vin bias_en sky130_fd_sc_hd__buf_2
VSS_EN ss_en_s 0 PWL(0 0 3u 0 3.001u {vdd})
RSS_EN ss_en_s ss_en_in 50
XBS ss_en_in 0 0 vin vin ss_en sky130_fd_sc_hd__buf_2
VSS_DONE ss_done_s 0 PWL(0 0 9u 0 9.001u {vdd})
RSS_DONE ss_done_s ss_done_in 50
XBD ss_done_in 0 0 vin vin ss_done sky130_fd_sc_hd__buf_2

* REGULATOR
* bruma_ldo at the top level, so that probes into the core reach its extraction
XCORE vin 0 bias_en ss_en ss_en fb vref_ss pg vout ibl bruma_core
XPASS vin 0 pg vout ibl bruma_pass
XFB vout 0 fb bruma_fb
XPWR vin 0 pg vout vref vref_ss ss_en ss_done bruma_pwr

* LOAD
RLOAD vout 0 14k
CLOAD vout 0 20p

.control
save vout bias_en xcore.xbias.rs
tran 1n 14u 0 5n
meas tran m_vout avg v(vout) from=13u to=14u
meas tran m_rs find v(xcore.xbias.rs) at=14u
let ibias_ua = m_rs / rs_ohm * 1e6
print ibias_ua
if abs(m_vout - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  let bias_current = v(xcore.xbias.rs) / rs_ohm
  wrdata bias_start.dat bias_current
end
.endc
.end
