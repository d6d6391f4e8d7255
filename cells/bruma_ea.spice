.subckt bruma_ea VIN VSS INP INN PG IBN1 IBN2 IBP1 IBP2 FOLDP FOLDN MIRROR

* TAIL
* 20 uA from ten copies of the IBP1 reference device
XMT0 IBP1 IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT1 TAIL IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2 TAIL IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3 TAIL IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT4 TAIL IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT5 TAIL IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT6 TAIL IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT7 TAIL IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT8 TAIL IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT9 TAIL IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT10 TAIL IBP1 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR
* Four units a side (63 um2) for flicker noise. LVT keeps VREF + Vsg + tail Vsd inside 1.65 V at -40 C.
* Bulk is tied to TAIL to remove body effect from the headroom.
XMINP1 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=45 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMINN1 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=45 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMINP2 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=45 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMINN2 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=45 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMINP3 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=45 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMINN3 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=45 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMINP4 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=45 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMINN4 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=45 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16

* FOLDED SINKS
* 20 uA each from ten copies of the IBN1 reference, 240 um2 per side for flicker noise
XMS0 IBN1 IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP1 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN1 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP2 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN2 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP3 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN3 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP4 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN4 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP5 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN5 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP6 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN6 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP7 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN7 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP8 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN8 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP9 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN9 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP10 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN10 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS CASCODES
* The long IBN2 diode holds the sinks at 0.21 to 0.30 V, which sets the low PG swing
XMNB IBN2 IBN2 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IBN2 BYPASS
* Four gates of 80 um2, about 2.7 pF. Supply ripple reaches IBN2 through the bias mirror,
* and the cascode gates would turn it into PG current on the FOLDN side, where Cs holds
* FOLDN to VIN: 8 dB of PSRR at 1 MHz on the extracted core.
XMCB1 VSS IBN2 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCB2 VSS IBN2 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCB3 VSS IBN2 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCB4 VSS IBN2 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNCP MIRROR IBN2 FOLDP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNCN PG IBN2 FOLDN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS MIRROR
* 10 uA a side in weak inversion
XMLP1 UPP MIRROR VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLN1 UPN MIRROR VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLP2 UPP MIRROR VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLN2 UPN MIRROR VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLP3 UPP MIRROR VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLN3 UPN MIRROR VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLP4 UPP MIRROR VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLN4 UPN MIRROR VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS CASCODES
* The IBP2 diode leaves 0.14 to 0.21 V across the mirror, which sets the high PG swing
XMPB IBP2 IBP2 VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPCP MIRROR IBP2 UPP VIN sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPCN PG IBP2 UPN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32

.ends
