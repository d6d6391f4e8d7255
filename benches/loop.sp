BRUMA loop gain at FB by Tian's method
.include $ROOT/benches/bruma_bench.inc
.include $ROOT/cells/bruma_core.spice

* SUPPLY AND REFERENCE
VIN vin 0 {vdd}
VREFS vrefs 0 0.7
RREF vrefs vref 10k

* REGULATOR, OPENED AT FB
* bruma_ldo with a 0 V probe between the divider tap and the amplifier input
XCORE vin 0 vin fb_ea vref_ss pg vout ibl bruma_core
XPASS vin 0 pg vout fb ibl bruma_pass
XPWR vin 0 pg vout vref vref_ss vin vin bruma_pwr
VPROBE fb_ea fb DC 0 AC 1
IPROBE 0 fb DC 0 AC 0

* LOAD
ILOAD vout 0 DC {iload} AC 0
CLOAD vout 0 {cload}

.control
save vout fb fb_ea xcore.xbias.rs vprobe#branch
op
let vout_op_v = v(vout)
let ibias_ua = v(xcore.xbias.rs) / rs_ohm * 1e6
print vout_op_v ibias_ua
if abs(vout_op_v - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  ac dec 40 1 1g
  let v_return = v(fb)
  let v_forward = v(fb_ea)
  wrdata tian_voltage.dat v_return v_forward
  alter VPROBE acmag = 0
  alter IPROBE acmag = 1
  ac dec 40 1 1g
  let i_forward = -i(vprobe)
  wrdata tian_current.dat i_forward

  * divider gain with the amplifier input on it, driven from the output
  alter IPROBE acmag = 0
  alter ILOAD acmag = 1
  ac dec 40 1 1g
  let beta = v(fb) / v(vout)
  wrdata divider.dat beta
end
.endc
.end
