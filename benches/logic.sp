BRUMA sequencer RTL against the regulator, self-checking
.model logic_cosim d_cosim simulation="ivlng" sim_args=["./logic.vvp"]
.model bruma_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bruma_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* SUPPLY, REFERENCE, CLOCK
VIN vin 0 {vdd}
VREFS vrefs 0 0.7
RREF vrefs vref 10k
VCLKS clks 0 PULSE(0 {vdd} 5n 1n 1n 9n 20n)
RCLK clks clk 50

* ENABLE
* Five full wakes. The first ends in an 8 ns low pulse after READY and the
* second in a drop after READY. Short wakes cut in the bias wait, the
* soft-start and the settle wait come before the last three, and an 8 ns high
* pulse closes the run. EN rises three times while the clock is high, so that
* the gate at the pin passes an edge at once.
VENS ens 0 PWL(0 0 0.5u 0 0.501u {vdd} 9u {vdd} 9.001u 0 9.008u 0 9.009u {vdd}
+ 17.5u {vdd} 17.501u 0 17.8u 0 17.801u {vdd} 18.4u {vdd} 18.401u 0
+ 18.61u 0 18.611u {vdd} 27.1u {vdd} 27.101u 0 27.4u 0 27.401u {vdd}
+ 30.9u {vdd} 30.901u 0 31.1u 0 31.101u {vdd} 39.6u {vdd} 39.601u 0
+ 39.91u 0 39.911u {vdd} 46.9u {vdd} 46.901u 0 47.1u 0 47.101u {vdd}
+ 55.6u {vdd} 55.601u 0 55.9u 0 55.901u {vdd} 55.908u {vdd} 55.909u 0)
REN ens en 50

* MACRO
* As in cells/bruma.spice, with the regulator model and the gated clock brought out
XREG vin 0 vref vout bias_en ss_en ss_done bruma_ldo_model
XPOR vin 0 por_n bruma_por
XCKG clk en 0 0 vin vin clk_g sky130_fd_sc_hd__and2_1
AIN [por_n en clk_g] [por_d en_d clk_d] bruma_adc
ASEQ [por_d en_d clk_d] [gclk_d ready_d ss_done_d ss_en_d bias_en_d] logic_cosim
AOUT [bias_en_d ss_en_d ss_done_d ready_d] [bias_en_l ss_en_l ss_done_l ready_l] bruma_dac
AGCLK [gclk_d] [gclk] bruma_dac
XBB bias_en_l 0 0 vin vin bias_en sky130_fd_sc_hd__buf_2
XBS ss_en_l 0 0 vin vin ss_en sky130_fd_sc_hd__buf_2
XBD ss_done_l 0 0 vin vin ss_done sky130_fd_sc_hd__buf_2
XBR ready_l 0 0 vin vin ready sky130_fd_sc_hd__buf_2

* LOAD
RLOAD vout 0 280    $ 5 mA at 1.40 V
CLOAD vout 0 100p

.control
save v(en) v(clk) v(gclk) v(bias_en) v(ss_en) v(ss_done) v(ready) v(vout)
tran 1n 56.5u 0 2n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata logic.dat v(en) v(clk) v(gclk) v(bias_en) v(ss_en) v(ss_done) v(ready) v(vout)
.endc
.end
