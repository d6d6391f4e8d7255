.subckt bruma_comp OUT PG VSS

* NULLING RESISTOR
* 2.6 to 3.3 kOhm over corners, at least 4/gm2 of the pass device at 0.12 mA and 100 C
XRZ OUT MID VSS sky130_fd_pr__res_high_po_0p69 l=5

* MILLER CAPACITOR
* 7 pF (3,481 um2) puts the loop UGB near 2 MHz with the 0.2 mS gm1 the input pair reaches
XCC MID PG sky130_fd_pr__cap_mim_m3_1 W=59 L=59

.ends
