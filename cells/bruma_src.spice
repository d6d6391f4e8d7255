.subckt bruma_src VIN VSS SRC_EN FOLDP FOLDN IBN1

* SENSE CAPACITOR
* Its current enters FOLDN, and the NMOS cascode passes it on as less current drawn
* from PG, which raises PG with VIN. 67 um square, 1.29 times Cc: PG also needs the
* current of the pass device's gate and of the wiring. The side was set on the
* extracted core, where PSRR at 1 MHz peaks near 67 um (sides 58 to 73 um run). At
* 64 um the notch is shallower, but mismatch draws gave no better mean minus 3 sigma.
* Both capacitors are MIM, so the ratio holds over the capacitor corners. 1/gm of the
* cascode against Cs sets the sense pole, 3.8 to 5.9 MHz over the corners (model fit).
XCS SENSE VIN sky130_fd_pr__cap_mim_m3_1 W=67 L=67

* ENABLE SWITCH
* W/L 20 with over 1 V of gate drive, about 200 Ohm, a fifteenth of 1/gm of the cascode
XMSW SENSE SRC_EN FOLDN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16

* PARK
* Holds both plates at VIN while the injector is off, so Cs carries no charge and
* draws nothing from VIN. At release the charge it hands FOLDN raises PG, away from
* turning the pass device on.
XMPK SENSE SRC_EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SENSE BIAS
* Three more IBN1 copies under each folding node. The NMOS cascodes then carry 16 uA
* in place of 10 uA, which lifts the sense pole by half. The FOLDP copies keep the two
* sides equal, so the PMOS mirror supplies the extra current and no DC reaches PG.
* 12 uA in all, from VIN through the mirror.
XMBN1 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBP1 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBN2 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBP2 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBN3 FOLDN IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBP3 FOLDP IBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends
