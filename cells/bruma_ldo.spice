.subckt bruma_ldo VIN VSS VREF VOUT BIAS_EN SS_EN SS_DONE
XCORE VIN VSS BIAS_EN SS_EN SS_EN FB VREF_SS PG VOUT IBL bruma_core
XPASS VIN VSS PG VOUT IBL bruma_pass
XFB VOUT VSS FB bruma_fb
XPWR VIN VSS PG VOUT VREF VREF_SS SS_EN SS_DONE bruma_pwr
.ends
