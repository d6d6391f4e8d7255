BRUMA record, 1 ms VIN ramp with EN tied to VIN, regulator model
.model bruma_seq_cosim d_cosim simulation="ivlng" sim_args=["./record.vvp"]
.model bruma_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bruma_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* SUPPLY RAMP
* VIN rises from 0 to the corner's vdd over 1 ms and holds for 100 us, so the
* output settles at full supply before the end
VIN vin 0 PWL(0 0 1m {vdd})
VREFS vrefs 0 0.7
RREF vrefs vref 10k
REN vin en 50

* CLOCK
* The pin swings from 0 to VIN, so the pulse is scaled by the ramp
VCLKP clkp 0 PULSE(0 1 5n 1n 1n 9n 20n)
BCLK clks 0 V=v(clkp)*v(vin)
RCLK clks clk 50

* MACRO
* As in cells/bruma.spice, with the regulator model
XREG vin 0 vref vout bias_en ss_en ss_done bruma_ldo_model
XPOR vin 0 por_n bruma_por
XUVLO vin 0 en vref vgood bruma_uvlo
XCKG clk en 0 0 vin vin clk_g sky130_fd_sc_hd__and2_1
AIN [vgood por_n en clk_g] [vgood_d por_d en_d clk_d] bruma_adc
ASEQ [vgood_d por_d en_d clk_d] [ready_d ss_done_d ss_en_d bias_en_d] bruma_seq_cosim
AOUT [bias_en_d ss_en_d ss_done_d ready_d] [bias_en_l ss_en_l ss_done_l ready_l] bruma_dac
XBB bias_en_l 0 0 vin vin bias_en sky130_fd_sc_hd__buf_2
XBS ss_en_l 0 0 vin vin ss_en sky130_fd_sc_hd__buf_2
XBD ss_done_l 0 0 vin vin ss_done sky130_fd_sc_hd__buf_2
XBR ready_l 0 0 vin vin ready sky130_fd_sc_hd__buf_2

* LOAD
RLOAD vout 0 280    $ 5 mA at 1.40 V
CLOAD vout 0 100p

.control
save v(vin) v(por_n) v(ready) v(vout)
tran 10n 1.1m 0 2n
linearize v(vin) v(por_n) v(ready) v(vout)
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata ramp.dat v(vin) v(por_n) v(ready) v(vout)
.endc
.end
