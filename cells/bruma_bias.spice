.subckt bruma_bias VIN VSS BIAS_EN SS_EN IBN1 IBN2 IBL IBP1 IBP2

* ENABLE INVERTER
XMINVP disable BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, L 0.5 for low leakage
XMINVN disable BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD INVERTER
* Until SS_EN, hold parks IBN2, so the amplifier's cascodes stay off and the weak
* pull-up owns PG while the bias starts. Started together, the NMOS sinks and
* cascodes came up before the PMOS tail and mirror and pulled PG down.
XMHOLDP hold SS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMHOLDN hold SS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS MIRROR
XMP1 ngate pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 1, about 0.39 uA at tt
XMP2 pgate pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS PAIR
* Each NMOS unit is a self-cascode with an lvt upper device. The lower drain sits
* near 0.1 V whatever the outer drain does, so the core and IBP currents hold against VIN.
XMN1A ref_mid ngate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 2, moderate inversion
XMN1B ngate ngate ref_mid VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at W/L 8 holds ref_mid near 0.1 V
XMN2A_1 core_mid1 ngate rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units, nUT ln 8 across Rs
XMN2B_1 pgate ngate core_mid1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A_2 core_mid2 ngate rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B_2 pgate ngate core_mid2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A_3 core_mid3 ngate rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B_3 pgate ngate core_mid3 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A_4 core_mid4 ngate rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B_4 pgate ngate core_mid4 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A_5 core_mid5 ngate rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B_5 pgate ngate core_mid5 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A_6 core_mid6 ngate rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B_6 pgate ngate core_mid6 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A_7 core_mid7 ngate rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B_7 pgate ngate core_mid7 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A_8 core_mid8 ngate rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B_8 pgate ngate core_mid8 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SOURCE RESISTOR
XRS1 rs rs_1 VSS sky130_fd_pr__res_high_po_0p35 l=36 $ Rs = 5 x 36.8 kOhm = 183.9 kOhm nominal at 27 C
XRS2 rs_1 rs_2 VSS sky130_fd_pr__res_high_po_0p35 l=36
XRS3 rs_2 rs_3 VSS sky130_fd_pr__res_high_po_0p35 l=36
XRS4 rs_3 rs_4 VSS sky130_fd_pr__res_high_po_0p35 l=36
XRS5 rs_4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=36

* IBN OUTPUTS
XMIBN1_1 IBN1 pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five units of MP2, 1.95 uA at tt
XMIBN1_2 IBN1 pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBN1_3 IBN1 pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBN1_4 IBN1 pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBN1_5 IBN1 pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBN2_1 IBN2 pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBN2_2 IBN2 pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBN2_3 IBN2 pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBN2_4 IBN2 pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBN2_5 IBN2 pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBL_1 IBL pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBL_2 IBL pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBL_3 IBL pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBL_4 IBL pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBL_5 IBL pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SINK REFERENCE
XMP3 sink_gate pgate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of MP2, keeps the IBP mirror out of the core loop
XMN3A sink_mid sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 0.5 over 8 um2, for matching
XMN3B sink_gate sink_gate sink_mid VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt at W/L 4 holds sink_mid near 0.12 V

* IBP OUTPUTS
XMIBP1A_1 ibp1_mid1 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five units of MN3, 1.95 uA at tt
XMIBP1B_1 IBP1 sink_gate ibp1_mid1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP1A_2 ibp1_mid2 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP1B_2 IBP1 sink_gate ibp1_mid2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP1A_3 ibp1_mid3 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP1B_3 IBP1 sink_gate ibp1_mid3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP1A_4 ibp1_mid4 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP1B_4 IBP1 sink_gate ibp1_mid4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP1A_5 ibp1_mid5 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP1B_5 IBP1 sink_gate ibp1_mid5 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP2A_1 ibp2_mid1 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP2B_1 IBP2 sink_gate ibp2_mid1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP2A_2 ibp2_mid2 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP2B_2 IBP2 sink_gate ibp2_mid2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP2A_3 ibp2_mid3 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP2B_3 IBP2 sink_gate ibp2_mid3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP2A_4 ibp2_mid4 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP2B_4 IBP2 sink_gate ibp2_mid4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP2A_5 ibp2_mid5 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBP2B_5 IBP2 sink_gate ibp2_mid5 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER DOWN
XMOFFP pgate BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, carries no current once settled
XMOFFN ngate disable VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFS sink_gate disable VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPARKIBN1 IBN1 disable VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPARKIBN2 IBN2 hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPARKIBL IBL disable VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPARKIBP1 IBP1 BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPARKIBP2 IBP2 BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* START-UP
* The kick pulls pgate down until ngate rises and MSENSE discharges start. Once running,
* start sits at VSS and the group carries only the leakage of MARM. MARM sets start
* high in power-down, and XCSTART lifts it with VIN at power-up. MARM is short on
* purpose: its leakage, not MSENSE's, must win if the core ever rests at zero current.
XMSENSE start ngate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the core unit W/L
XMARM start BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow, leaks under 10 nA at ff_hot
XCSTART start VIN sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XMKICK pgate start kick_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 8 sets the kick strength
XMKICKEN kick_tail BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
