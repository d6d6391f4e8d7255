.subckt bruma VIN VSS VREF VOUT EN CLK READY
XLDO VIN VSS VREF VOUT BIAS_EN SS_EN SS_DONE bruma_ldo
XPOR VIN VSS POR_N bruma_por
XUVLO VIN VSS EN VREF VGOOD bruma_uvlo

* CLOCK GATE AT THE PIN
* EN stops the clock ahead of every flip-flop, so the logic is static in power-down
XCKG CLK EN VSS VSS VIN VIN CLK_G sky130_fd_sc_hd__and2_1

* SEQUENCER
* The RTL runs in d_cosim. Bridges meet the kit cells only, at VIN/2.
AIN [VGOOD POR_N EN CLK_G] [VGOOD_D POR_D EN_D CLK_D] bruma_adc
ASEQ [VGOOD_D POR_D EN_D CLK_D] [READY_D SS_DONE_D SS_EN_D BIAS_EN_D] bruma_seq_cosim
AOUT [BIAS_EN_D SS_EN_D SS_DONE_D READY_D] [BIAS_EN_L SS_EN_L SS_DONE_L READY_L] bruma_dac

* OUTPUT BUFFERS
XBB BIAS_EN_L VSS VSS VIN VIN BIAS_EN sky130_fd_sc_hd__buf_2
XBS SS_EN_L VSS VSS VIN VIN SS_EN sky130_fd_sc_hd__buf_2
XBD SS_DONE_L VSS VSS VIN VIN SS_DONE sky130_fd_sc_hd__buf_2
XBR READY_L VSS VSS VIN VIN READY sky130_fd_sc_hd__buf_2
.ends
