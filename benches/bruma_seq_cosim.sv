// Vector wrapper that lets ngspice's d_cosim load the sequencer.

`timescale 1ns / 1ps

module bruma_seq_cosim (
  input  logic [3:0] pins_in,   // clk, en, por_n, vgood
  output logic [3:0] pins_out   // bias_en, ss_en, ss_done, ready
);

  bruma_seq sequencer (
    .clk(pins_in[0]),
    .en(pins_in[1]),
    .por_n(pins_in[2]),
    .vgood(pins_in[3]),
    .bias_en(pins_out[0]),
    .ss_en(pins_out[1]),
    .ss_done(pins_out[2]),
    .ready(pins_out[3])
  );

endmodule
