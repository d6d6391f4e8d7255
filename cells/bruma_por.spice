.subckt bruma_por VIN VSS POR_N

* DELAY
* X lags VIN by one PMOS Vsg, so the detector needs about Vsgp + Vgsn of supply
XMCH X X VIN VIN sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD X VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=36
* Discharges X into VIN when the supply collapses
XMRA X X VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DETECT
* Weak, so that charge left on X after a short supply drop cannot pull Y low
XMD1 Y X VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2 Y X VIN VIN sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Holds Y at VIN during fast ramps
XCY Y VIN sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* OUTPUT
XMO1 Z Y VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO2 Z Y VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO3 W Z VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO4 W Z VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO5 POR_N W VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO6 POR_N W VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

.ends
