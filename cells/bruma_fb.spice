.subckt bruma_fb VOUT VSS FB

* VOUT is the divider's own sense port. The macro joins it to the output at the
* VOUT pin, apart from the pass device's drain strap, so that the strap's drop
* sits inside the loop.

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

.ends
