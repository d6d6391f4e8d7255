* bruma_ldo of cells/bruma_ldo.spice for the whole-macro decks, with one 0 V
* source in series with IBL between the core and the pass leaf. Magic renumbers
* the devices of a drawn leaf, so these decks read the bleed bias as the current
* in VIBL (five units of the core's bias current). tests/test_ldo_probe.py fails
* if this copy and cells/bruma_ldo.spice differ in anything but VIBL.
.subckt bruma_ldo VIN VSS VREF VOUT BIAS_EN SS_EN SS_DONE
XCORE VIN VSS BIAS_EN SS_EN SS_EN FB VREF_SS PG VOUT IBL_CORE bruma_core
VIBL IBL_CORE IBL DC 0
XPASS VIN VSS PG VOUT IBL bruma_pass
XFB VOUT VSS FB bruma_fb
XPWR VIN VSS PG VOUT VREF VREF_SS SS_EN SS_DONE bruma_pwr
.ends
