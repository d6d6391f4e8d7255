* three parallel fingers, a resistor, a diode, a MIM and four capacitors, as Magic writes them
.subckt small VIN VSS OUT
X0 OUT G VIN VIN sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 VIN G OUT VIN sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 OUT G VIN VIN sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=119.40605 ps=1.08129k w=1 l=0.15
X3 OUT MID VSS sky130_fd_pr__res_high_po_0p35 l=50
X4 VSS OUT sky130_fd_pr__diode_pw2nd_05v5 perim=4 area=1
X5 MID VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 OUT VSS 2.5f
C1 G VSS 0.05f
C2 G OUT 0.08f
C3 MID VSS 1.2e-15
.ends
