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
+ 18.9u {vdd} 18.901u 0 19.2u 0 19.201u {vdd} 19.8u {vdd} 19.801u 0
+ 20.01u 0 20.011u {vdd} 28.5u {vdd} 28.501u 0 28.8u 0 28.801u {vdd}
+ 32.3u {vdd} 32.301u 0 32.5u 0 32.501u {vdd} 42.56u {vdd} 42.561u 0
+ 42.87u 0 42.871u {vdd} 49.86u {vdd} 49.861u 0 50.06u 0 50.061u {vdd}
+ 59.8u {vdd} 59.801u 0 60.1u 0 60.101u {vdd} 60.108u {vdd} 60.109u 0)
REN ens en 50

* VIN GOOD
* VGOOD drops for 100 ns after READY in the second full wake. It is low at EN
* in the third and rises in the soft-start, and low at EN in the fifth until
* after the count has ended. After READY in the fourth it chatters, with low
* pulses of 5, 60, 40 and 6 ns, the second and third 7 ns apart.
VVGS vgs 0 PWL(0 {vdd} 16.9u {vdd} 16.901u 0 17u 0 17.001u {vdd}
+ 19.9u {vdd} 19.901u 0 23u 0 23.001u {vdd}
+ 40.4u {vdd} 40.401u 0 40.405u 0 40.406u {vdd} 40.44u {vdd} 40.441u 0
+ 40.5u 0 40.501u {vdd} 40.507u {vdd} 40.508u 0 40.547u 0 40.548u {vdd}
+ 40.607u {vdd} 40.608u 0 40.613u 0 40.614u {vdd}
+ 49.96u {vdd} 49.961u 0 57.9u 0 57.901u {vdd})
RVG vgs vgood 50

* MACRO
* As in cells/bruma.spice, with the regulator model and the gated clock brought out
XREG vin 0 vref vout bias_en ss_en ss_done bruma_ldo_model
XPOR vin 0 por_n bruma_por
XCKG clk en 0 0 vin vin clk_g sky130_fd_sc_hd__and2_1
AIN [vgood por_n en clk_g] [vgood_d por_d en_d clk_d] bruma_adc
ASEQ [vgood_d por_d en_d clk_d] [gclk_d ready_d ss_done_d ss_en_d bias_en_d] logic_cosim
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
save v(en) v(vgood) v(clk) v(gclk) v(bias_en) v(ss_en) v(ss_done) v(ready) v(vout)
tran 1n 60.7u 0 2n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata logic.dat v(en) v(vgood) v(clk) v(gclk) v(bias_en) v(ss_en) v(ss_done) v(ready) v(vout)
.endc
.end
