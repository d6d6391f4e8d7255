.subckt bruma_core VIN VSS BIAS_EN INP INN PG OUT IBL
XBIAS VIN VSS BIAS_EN IBN1 IBN2 IBL IBP1 IBP2 bruma_bias
XEA VIN VSS INP INN PG IBN1 IBN2 IBP1 IBP2 bruma_ea
XCOMP OUT PG VSS bruma_comp
.ends
