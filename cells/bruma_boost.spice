.subckt bruma_boost OUT VSS FB REF MIRROR IBL

* TAIL
* Four units of the bleed mirror, drawn from OUT through the loads, so the boost costs
* no DC current: bruma_pass has three bleed units less. TAIL sits at about 70 mV, so
* the units run in triode and carry about 1 uA each at tt (4.2 uA in all).
XMT1 TAIL IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 TAIL IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 TAIL IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 TAIL IBL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* W 4 against 5.5 in weak inversion: the boost acts once FB is about 14 mV above REF,
* 28 mV at the output, about 4 sigma of the pair's offset. At rest XMCN holds TRIP
* near TAIL (0.13 V at tt, 0.18 V at ff_hot), so XMB draws 4 nA at rest at ff_hot
* against the mirror's 10 uA. Standard Vt keeps TAIL low for the same reason.
XMCP DIODE FB TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN TRIP REF TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* LOAD
* Sourced from OUT, so the boost only acts with the output up
XMLD DIODE DIODE OUT OUT sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLT TRIP DIODE OUT OUT sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST
* Pulls the PMOS mirror's gate down, so the mirror drives PG up. XMK holds TRIP at one
* Vgs, so XMB copies the pair's excess current 29 times and lets go as soon as the
* output falls back through the threshold. Switched from a high-impedance TRIP, the
* boost released 50 ns late and left PG 80 mV above its 0.1 mA value: the output
* fell 51 mV below its settled value with 100 pF at ff_hot.
XMK TRIP TRIP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB MIRROR TRIP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends
