.subckt bruma_uvlo VIN VSS EN VREF VGOOD

* DIVIDER
* 32 units of 50 um, about 50 kOhm each, 1.1 uA at 1.80 V. TAP is 14 units up, so it
* meets VREF at 32/14 x 0.70 = 1.600 V. Equal units, so that the strings can be interleaved.
XRU1 VIN UPPER1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU2 UPPER1 UPPER2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU3 UPPER2 UPPER3 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU4 UPPER3 UPPER4 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU5 UPPER4 UPPER5 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU6 UPPER5 UPPER6 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU7 UPPER6 UPPER7 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU8 UPPER7 UPPER8 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU9 UPPER8 UPPER9 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU10 UPPER9 UPPER10 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU11 UPPER10 UPPER11 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU12 UPPER11 UPPER12 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU13 UPPER12 UPPER13 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU14 UPPER13 UPPER14 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU15 UPPER14 UPPER15 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU16 UPPER15 UPPER16 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU17 UPPER16 UPPER17 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRU18 UPPER17 TAP VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL1 TAP LOWER1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL2 LOWER1 LOWER2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL3 LOWER2 LOWER3 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL4 LOWER3 LOWER4 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL5 LOWER4 LOWER5 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL6 LOWER5 LOWER6 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL7 LOWER6 LOWER7 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL8 LOWER7 LOWER8 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL9 LOWER8 LOWER9 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL10 LOWER9 LOWER10 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL11 LOWER10 LOWER11 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL12 LOWER11 LOWER12 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL13 LOWER12 LOWER13 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL14 LOWER13 BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=50
* Opens with EN low. About 0.5 kOhm with EN at VIN, under 0.1% of the lower string
XMDIV BOTTOM EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HYSTERESIS
* With VGOOD high the switch shorts the top unit, so TAP is 14/31 of VIN and VGOOD falls
* at 1.550 V. A ratio holds over the corners, where an offset built into the comparator
* would follow its bias current and Vth. The switch is open while VGOOD is low, so only
* the falling threshold sees its 0.85 kOhm (1.7% of a unit at tt, about 1 mV).
XMHYS UPPER1 SHORT_N VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIAS
* 1 MOhm from EN, 0.9 to 1.5 uA over the corners, into four diode units, so that each
* mirror unit carries 0.20 to 0.27 uA. Fed from EN, the comparator runs while the
* sequencer is held in reset.
XRB1 EN BIAS1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB2 BIAS1 BIAS2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB3 BIAS2 BIAS3 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB4 BIAS3 BIAS4 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB5 BIAS4 BIAS5 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB6 BIAS5 BIAS6 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB7 BIAS6 BIAS7 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB8 BIAS7 BIAS8 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB9 BIAS8 BIAS9 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB10 BIAS9 BIAS10 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB11 BIAS10 BIAS11 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB12 BIAS11 BIAS12 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB13 BIAS12 BIAS13 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB14 BIAS13 BIAS14 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB15 BIAS14 BIAS15 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB16 BIAS15 BIAS16 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB17 BIAS16 BIAS17 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB18 BIAS17 BIAS18 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB19 BIAS18 BIAS19 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRB20 BIAS19 NBIAS VSS sky130_fd_pr__res_high_po_0p35 l=50
XMB1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT STAGE
* No clock, so that no kickback reaches VREF's source, which sees a gate alone. Below the
* threshold TAP is under VREF, so even a starved tail is steered toward VGOOD low.
* LVT keeps 0.22 V across the tail at ss_cold. 40 um2 a side and a long load give 4.4 mV
* (1 sigma) of rising threshold over 30 mismatch samples at tt.
XMTAIL TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINT MIRROR TAP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMINR STAGE1 VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLD MIRROR MIRROR VIN VIN sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLO STAGE1 MIRROR VIN VIN sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
* Two units at the load's W/L carry the sink's current at the load's Vsg, which leaves no
* systematic offset. Small, because STAGE1's capacitance sets the delay. At the load's
* 16 um2 the rising threshold read 4 mV late on a 0.5 mV/us ramp.
XMS1 STAGE2 STAGE1 VIN VIN sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 STAGE2 STAGE1 VIN VIN sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK STAGE2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* With EN low the divider and bias carry no current, so the stages are parked at VIN
* and VGOOD is low
XMOFF1 MIRROR EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF2 STAGE1 EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF3 STAGE2 EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
* L 0.5 for low leakage. VGOOD drives a kit buf input and a bridge.
XMON1 GOOD STAGE2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP1 GOOD STAGE2 VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON2 SHORT_N GOOD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP2 SHORT_N GOOD VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON3 VGOOD SHORT_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOP3 VGOOD SHORT_N VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends
