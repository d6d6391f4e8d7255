.subckt bruma_core VIN VSS BIAS_EN SS_EN SRC_EN INP INN PG OUT IBL
XBIAS VIN VSS BIAS_EN SS_EN IBN1 IBN2 IBL IBP1 IBP2 bruma_bias
XEA VIN VSS INP INN PG IBN1 IBN2 IBP1 IBP2 FOLDP FOLDN MIRROR bruma_ea
XSRC VIN VSS SRC_EN FOLDP FOLDN IBN1 bruma_src
XCOMP OUT PG VSS bruma_comp
XBOOST OUT VSS INP INN MIRROR IBL bruma_boost
.ends
