.subckt bruma_pass VIN VSS PG VOUT FB IBL

* PASS DEVICE
* L is 0.25 um because at 0.15 um the device leaks about 40 uA at ff_hot with PG at VIN.
* W/L 5600 gives Vov 0.16 V and Vdsat 0.20 V at 5 mA and ss_hot, below the 0.25 V dropout.
XMP VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 L=0.25 W=1400 nf=280 ad=203 as=203 pd=1481 ps=1481

* DIVIDER
* Four equal 35 kOhm segments, 10 uA at 1.40 V
XRU1 VOUT DU VSS sky130_fd_pr__res_high_po_0p69 l=73
XRU2 DU FB VSS sky130_fd_pr__res_high_po_0p69 l=73
XRL1 FB DL VSS sky130_fd_pr__res_high_po_0p69 l=73
XRL2 DL VSS VSS sky130_fd_pr__res_high_po_0p69 l=73

* FEEDFORWARD
* 0.21 pF against about 0.17 pF of input-pair gate and wire on FB. The slight
* excess lifts the divider gain by 1.5 dB a decade above the UGB and adds about 1 degree of phase margin.
XCF FB VOUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* BLEED
* 2 uA into IBL, 18 uA out. The release boost in the core draws the last 2 uA of the
* 20 uA bleed from VOUT through its own tail on IBL.
XMB0 IBL IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB7 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB9 VOUT IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOAD ESTIMATES
CWOUT VOUT VSS 50f
CWPG PG VSS 30f
CWFB FB VSS 20f
CWIBL IBL VSS 20f

.ends
