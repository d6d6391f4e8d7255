.subckt bruma_pass VIN VSS PG VOUT IBL

* PASS DEVICE
* L is 0.25 um because at 0.15 um the device leaks about 40 uA at ff_hot with PG at VIN.
* W/L 5600 gives Vov 0.16 V and Vdsat 0.20 V at 5 mA and ss_hot, below the 0.25 V dropout.
XMP VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 L=0.25 W=1400 nf=280 ad=203 as=203 pd=1481 ps=1481

* BLEED
* 2 uA into IBL, 12 uA out. The release boost in the core draws about 4 uA more from
* VOUT through its own tail on IBL, 16.4 uA of bleed in all at tt.
XMB0 IBL IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
