.subckt bruma_boost OUT VSS FB REF MIRROR IBL

* TAIL
* One 2 uA unit of the bleed, drawn from OUT through the loads, so the boost costs no
* DC current: bruma_pass has one bleed unit less.
XMT TAIL IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* W 4 against 5.5 in weak inversion: TRIP rises once FB is about 14 mV above REF,
* 28 mV at the output, about 4 sigma of the pair's offset. At rest XMCN holds TRIP
* near TAIL, 0.2 to 0.3 V, so XMB stays off even at ff_hot; with W 5 it drew 19 nA
* there and its gain cost 2 degrees of phase margin. Standard Vt keeps TAIL low for
* the same reason. L 1 keeps TRIP quick.
XMCP DIODE FB TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN TRIP REF TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* LOAD
* Sourced from OUT, so the boost only acts with the output up
XMLD DIODE DIODE OUT OUT sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLT TRIP DIODE OUT OUT sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST
* Pulls the PMOS mirror's gate down, so the mirror drives PG up toward VIN. W/L 4:
* a wider device gave no lower peak.
XMB MIRROR TRIP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
