.subckt bruma_macro VIN VSS VREF VOUT EN CLK READY
XLDO VIN VSS VREF VOUT BIAS_EN SS_EN SS_DONE bruma_ldo
XPOR VIN VSS POR_N bruma_por
XUVLO VIN VSS EN VREF VGOOD bruma_uvlo
XDIG CLK EN POR_N VGOOD BIAS_EN SS_EN SS_DONE READY VIN VSS bruma_digital

* ANTENNA DIODES
* Area in square microns and perimeter in microns, as the extraction writes them. The kit's
* diode_2 cell gives them 1e12 and 1e6 times larger, which these models simulate as a huge diode.
XANTVREF VSS VREF sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XANTEN VSS EN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XANTCLK VSS CLK sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.ends
