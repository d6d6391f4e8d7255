BRUMA loop gain at FB by Tian's method
.include $ROOT/benches/bruma_bench.inc
.include $ROOT/cells/bruma_core.spice
.csparam cload_f={cload}

* COMPENSATION AT NOMINAL DRAWN VALUES
* The extracted core renumbers its devices, so Rz and Cc for the pole estimates come
* from their drawn sizes and the kit's nominal sheet, end and area figures.
.csparam rz_ohm={325 * (5 + 0.247) / 0.689 + 345.83 / (0.689 + 0.1558)} $ res_high_po_0p69 l=5, body and head
.csparam cc_f={2e-15 * (59 + 0.15) * (59 + 0.15)} $ cap_mim_m3_1 W=59 L=59, plate grown 0.15 um

* SUPPLY AND REFERENCE
VIN vin 0 {vdd}
VREFS vrefs 0 0.7
RREF vrefs vref 10k

* REGULATOR, OPENED AT FB
* bruma_ldo with a 0 V probe between the divider tap and the amplifier input
XCORE vin 0 vin vin vin fb_ea vref_ss pg vout ibl bruma_core
XPASS vin 0 pg vout ibl bruma_pass
XFB vout 0 fb bruma_fb
XPWR vin 0 pg vout vref vref_ss vin vin bruma_pwr
VPROBE fb_ea fb DC 0 AC 1
IPROBE 0 fb DC 0 AC 0

* LOAD
ILOAD vout 0 DC {iload} AC 0
CLOAD vout 0 {cload}

* PASS DEVICE COPY FOR THE POLE ESTIMATES
* Magic renumbers the devices of the drawn pass leaf, so gm2 and the pass
* capacitances come from one schematic copy of its device at the same operating
* point: gate and drain follow PG and VOUT through ideal buffers, and its current
* flows into them, not into the loop.
EPGC pg_copy 0 pg 0 1
EOUTC vout_copy 0 vout 0 1
XMPC vout_copy pg_copy vin vin sky130_fd_pr__pfet_01v8 L=0.25 W=1400 nf=280 ad=203 as=203 pd=1481 ps=1481

.control
save vout fb fb_ea xcore.xbias.rs xcore.foldn xcore.foldp xcore.mirror vprobe#branch
op

* pole and zero estimates from the operating point of the pass device's copy and Rz, Cc
let gm2 = @m.xmpc.msky130_fd_pr__pfet_01v8[gm]
let c1 = @m.xmpc.msky130_fd_pr__pfet_01v8[cgg]
let c2 = cload_f + @m.xmpc.msky130_fd_pr__pfet_01v8[cgd] + @m.xmpc.msky130_fd_pr__pfet_01v8[cbd]
let rz = rz_ohm
let cc = cc_f
let rz_gm2 = rz * gm2
let zero_mhz = 1 / (2 * pi * cc * (rz - 1 / gm2)) / 1e6
let p2_mhz = gm2 / (2 * pi * (c1 + c2 + c1 * c2 / cc)) / 1e6
let p_rzc1_mhz = 1 / (2 * pi * rz * c1) / 1e6
let vout_op_v = v(vout)
let ibias_ua = v(xcore.xbias.rs) / rs_ohm * 1e6
print vout_op_v ibias_ua
if abs(vout_op_v - vout_nom) > vout_tol | ibias_ua < ibias_half * 1e6
  echo "BRUMA not alive"
else
  print rz_gm2 zero_mhz p2_mhz p_rzc1_mhz
  ac dec 40 1 1g
  let v_return = v(fb)
  let v_forward = v(fb_ea)
  wrdata tian_voltage.dat v_return v_forward
  let v_sense = v(xcore.foldn)
  let v_fold = v(xcore.foldp)
  let v_mirror = v(xcore.mirror)
  wrdata amplifier_nodes.dat v_sense v_fold v_mirror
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
