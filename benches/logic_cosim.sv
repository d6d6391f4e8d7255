// Vector wrapper for the logic bench, with the sequencer's gated clock brought out.

`timescale 1ns / 1ps

module logic_cosim (
  input  logic [3:0] pins_in,   // clk, en, por_n, vgood
  output logic [4:0] pins_out   // bias_en, ss_en, ss_done, ready, gclk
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

  // The clock that reaches the flops, read by the bench's clock gate check
  assign pins_out[4] = sequencer.gclk;

endmodule
