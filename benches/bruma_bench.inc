* ALIVE LIMITS
* VOUT within 2% of 1.40 V, and the bias core current above half its
* typical value, read as the drop across the source resistor over its
* nominal value. Benches of the whole macro cannot reach the core's nets
* once it is extracted, so they read the current in a 0 V source in series
* with IBL between the core and the pass leaf (benches/bruma_ldo_probe.inc),
* five units of the core current.
.csparam vout_nom=1.40
.csparam vout_tol=0.028
.csparam rs_ohm=183.9k
.csparam ibias_half=0.195u
.csparam ibl_units=5

* INTEGRATION
* Trapezoidal integration lets drain currents drift slowly at fixed bias with
* these models, so transients use Gear
.option method=gear
