* The card bruma_ldo_fit comes from model/fit.py at the corner, or may be empty
* (".model bruma_ldo_fit bruma_ldo_va") to run on the tt defaults.
.subckt bruma_ldo_model VIN VSS VREF VOUT BIAS_EN SS_EN SS_DONE
NLDO VIN VSS VREF VOUT BIAS_EN SS_EN SS_DONE FB FB bruma_ldo_fit
.ends
