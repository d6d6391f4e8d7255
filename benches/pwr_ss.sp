BRUMA soft-start settling of the power-down network

.param t_en=1u t_meas={t_en + 5.12u} t_end={t_meas + 0.2u}
.csparam t_meas={t_meas}
.csparam t_end={t_end}

* SUPPLY AND REFERENCE
VVIN vins 0 {vdd}
RVIN vins vin 10
VREFS vrefs 0 0.7
RREF vrefs vref 10k

* SEQUENCER
* SS_EN rises at t_en with VREF_SS discharged, SS_DONE stays low
VSSEN ssens 0 PWL(0 0 {t_en} 0 {t_en + 10n} {vdd})
RSSEN ssens ss_en 1k
VDONE dones 0 0
RDONE dones ss_done 1k

* REGULATOR
* The pass gate sits about a threshold below VIN, held by the error amplifier's
* output resistance, and the output is at 1.40 V behind the load's own resistance.
* Neither is on the soft-start path, but both set the voltages that XMPU and XMPD
* block once SS_EN is high.
VPG pgs 0 {vdd - 0.7}
RPG pgs pg 100k
VVOUT vouts 0 1.4
RVOUT vouts vout 1k

XPWR vin 0 pg vout vref vref_ss ss_en ss_done bruma_pwr

.control
save v(vref) v(vref_ss)
tran 10n $&t_end 0 10n
meas tran vref_end find v(vref) at=$&t_meas
meas tran vref_ss_end find v(vref_ss) at=$&t_meas
let ss_error_pct = abs(vref_ss_end / vref_end - 1) * 100
print ss_error_pct
.endc
.end
