.subckt bruma_src VIN VSS SRC_EN FOLDP FOLDN IBN1

* SENSE CAPACITOR
* Cs = Cc, same 59 um square as the Miller capacitor, so the ratio tracks over the MIM spread.
* Its current enters FOLDN, and the NMOS cascode passes it to PG as current into PG,
* which raises PG with VIN. 1/gm of the cascode against Cs sets the sense pole.
XCS SENSE VIN sky130_fd_pr__cap_mim_m3_1 W=67 L=67

* ENABLE SWITCH
* About 300 Ohm at 1.65 V and ss_cold, a tenth of 1/gm of the cascode
XMSW SENSE SRC_EN FOLDN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16

* PARK
* Holds both plates at VIN while the injector is off, so Cs carries no charge and draws
* nothing from VIN. At release the charge it hands FOLDN raises PG, away from the output.
XMPK SENSE SRC_EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SENSE BIAS
* Three more IBN1 copies under each folding node. The NMOS cascode then carries 16 uA in
* place of 10 uA, and its gm against Cs puts the sense pole near 10 MHz at tt.
* The FOLDP copies keep the two sides equal, so the PMOS mirror supplies the extra
* current and no DC reaches PG.
XMBN1 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBP1 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBN2 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBP2 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBN3 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBP3 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends
