VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN bruma_digital ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11040 10880 ) ;
ROW ROW_0 unithd 460 2720 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 460 5440 FS DO 20 BY 1 STEP 460 0 ;
TRACKS X 230 DO 24 STEP 460 LAYER li1 ;
COMPONENTS 6 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 460 2720 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 920 2720 ) N ;
    - DECAP_2 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 1380 2720 ) N ;
    - clock_gate sky130_fd_sc_hd__and2_1 + PLACED ( 2760 2720 ) N ;
    - sequencer.count\[0\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 460 5440 ) FS ;
    - ready_buffer sky130_fd_sc_hd__buf_2 + PLACED ( 6440 2720 ) N ;
END COMPONENTS
PINS 10 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met4 ( -400 -5000 ) ( 400 5000 )
        + FIXED ( 3000 5440 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met4 ( -400 -5000 ) ( 400 5000 )
        + FIXED ( 8000 5440 ) N ;
    - bias_en + NET bias_en + DIRECTION OUTPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -500 ) ( 140 500 ) + FIXED ( 690 500 ) N ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -500 ) ( 140 500 ) + FIXED ( 1610 500 ) N ;
    - en + NET en + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -500 ) ( 140 500 ) + FIXED ( 2530 500 ) N ;
    - por_n + NET por_n + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -500 ) ( 140 500 ) + FIXED ( 3450 500 ) N ;
    - ready + NET ready + DIRECTION OUTPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -500 ) ( 140 500 ) + FIXED ( 4370 500 ) N ;
    - ss_done + NET ss_done + DIRECTION OUTPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -500 ) ( 140 500 ) + FIXED ( 5290 500 ) N ;
    - ss_en + NET ss_en + DIRECTION OUTPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -500 ) ( 140 500 ) + FIXED ( 6210 500 ) N ;
    - vgood + NET vgood + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -500 ) ( 140 500 ) + FIXED ( 7130 500 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VPB ) ( * VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 460 5440 ) ( 10580 5440 ) ;
    - VSS ( PIN VSS ) ( * VNB ) ( * VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 460 2720 ) ( 10580 2720 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 460 8160 ) ( 10580 8160 ) ;
END SPECIALNETS
NETS 10 ;
    - clk ( PIN clk ) ( clock_gate A ) + USE SIGNAL
      + ROUTED met2 ( 1610 500 ) ( * 3230 ) ;
    - en ( PIN en ) ( clock_gate B ) ( sequencer.count\[0\]$_DFF_PN0_ RESET_B ) + USE SIGNAL
      + ROUTED met2 ( 2530 500 ) ( * 5950 ) ;
    - clk_g ( clock_gate X ) ( sequencer.count\[0\]$_DFF_PN0_ CLK ) + USE CLOCK
      + ROUTED met1 ( 3450 3230 ) ( 690 * ) ;
    - por_n ( PIN por_n ) ( sequencer.count\[0\]$_DFF_PN0_ D ) + USE SIGNAL
      + ROUTED met2 ( 3450 500 ) ( * 5950 ) ;
    - sequencer.count\[0\] ( sequencer.count\[0\]$_DFF_PN0_ Q ) ( ready_buffer A ) + USE SIGNAL
      + ROUTED met1 ( 5290 5950 ) ( 6670 * ) ;
    - ready ( PIN ready ) ( ready_buffer X ) + USE SIGNAL
      + ROUTED met2 ( 4370 500 ) ( * 3230 ) ;
    - bias_en ( PIN bias_en ) + USE SIGNAL ;
    - ss_en ( PIN ss_en ) + USE SIGNAL ;
    - ss_done ( PIN ss_done ) + USE SIGNAL ;
    - vgood ( PIN vgood ) + USE SIGNAL ;
END NETS
END DESIGN
