.subckt bruma_pwr VIN VSS PG VOUT VREF VREF_SS SS_EN SS_DONE

* ENABLE COMPLEMENTS
XMIE1 ENB SS_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIE2 ENB SS_EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMID1 DONEB SS_DONE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMID2 DONEB SS_DONE VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* GATE PULL-UP
* 9 uA at ff_hot, so PG takes more than 1 us to reach VIN through Cc and the pass gate
XMPU PG SS_EN VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT PULL-DOWN
XMPD VOUT ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SOFT-START
* The series gate opens in power-down so that VREF sources no current
XMSN VREF SS_EN RIN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP VREF ENB RIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 190 kOhm and 2.8 pF, at most 0.82 us with the 10 kOhm source at ss_hot
XRSS1 RIN RMID VSS sky130_fd_pr__res_high_po_0p35 l=95
XRSS2 RMID VREF_SS VSS sky130_fd_pr__res_high_po_0p35 l=95
XCSS VREF_SS VSS sky130_fd_pr__cap_mim_m3_1 W=37 L=37
XMDIS VREF_SS ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BYPASS
* NMOS alone, because a PMOS barely conducts at 0.70 V and short ones leak from VREF in power-down.
* 2 kOhm at ss_hot and ss_cold, about 4 uVrms at the output.
* The shorted dummy of equal size returns the channel charge that the switch takes when it closes.
XMBN VREF SS_DONE VREF_SS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMBD VREF_SS DONEB VREF_SS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

.ends
