BRUMA record, line step 1.65 to 1.98 V, regulator model

* SUPPLY
* Stepped up at 10 us and back at 31 us with 1 us edges. The deck sets the
* levels, so the record runs from 1.65 V at every corner.
VIN vin 0 PWL(0 1.65 10u 1.65 11u 1.98 31u 1.98 32u 1.65)
VREFS vrefs 0 0.7
RREF vrefs vref 10k

* REGULATORS
* Woken, with BIAS_EN, SS_EN and SS_DONE on VIN, one at each load
X5M vin 0 vref vout_5m vin vin vin bruma_ldo_model
X100U vin 0 vref vout_100u vin vin vin bruma_ldo_model

* LOADS
ILOAD_5M vout_5m 0 5m
CLOAD_5M vout_5m 0 100p
ILOAD_100U vout_100u 0 100u
CLOAD_100U vout_100u 0 100p

.control
save v(vin) v(vout_5m) v(vout_100u)
tran 2n 60u 0 2n
linearize v(vin) v(vout_5m) v(vout_100u)
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata line.dat v(vin) v(vout_5m) v(vout_100u)
.endc
.end
