BRUMA pass leaf leakage with the gate at VIN

* SUPPLY AND HOLDS
* PG on VIN, and VOUT and IBL at 0 V, as in power-down. VMOUT reads the
* current that leaves VOUT.
VVIN vins 0 {vdd}
RVIN vins vin 10
RVOUT vout vout_hold 10
VMOUT vout_hold 0 0
RIBL ibl 0 10

XPASS vin 0 vin vout ibl bruma_pass

.control
save vmout#branch
op
let leak_ua = vmout#branch * 1e6
print leak_ua
.endc
.end
