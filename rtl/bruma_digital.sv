// The macro's logic block: the clock gate at the CLK pin, the wake-up sequencer, and a buffer on
// each output, routed as one block so that every logic cell of the macro sits in one grid.

module bruma_digital (
  input  logic clk,      // 50 MHz from the CLK pin
  input  logic en,       // from the EN pin, asynchronous
  input  logic por_n,    // from bruma_por
  input  logic vgood,    // from bruma_uvlo
  output logic bias_en,  // to the core
  output logic ss_en,    // to the core and bruma_pwr
  output logic ss_done,  // to bruma_pwr
  output logic ready     // to the READY pin
);

  logic clk_g;
  logic bias_en_l;
  logic ss_en_l;
  logic ss_done_l;
  logic ready_l;

  // CLOCK GATE AT THE PIN
  // EN stops the clock ahead of every flip-flop and clock buffer, so the logic is static in
  // power-down. The clock is defined at its output, so the flow builds no tree before it.
  sky130_fd_sc_hd__and2_1 clock_gate (.A(clk), .B(en), .X(clk_g));

  bruma_seq sequencer (
    .clk(clk_g),
    .en(en),
    .por_n(por_n),
    .vgood(vgood),
    .bias_en(bias_en_l),
    .ss_en(ss_en_l),
    .ss_done(ss_done_l),
    .ready(ready_l)
  );

  // OUTPUT BUFFERS
  // Each drives a wire of up to 150 um across the macro's channel and the gates of an analog leaf
  sky130_fd_sc_hd__buf_2 bias_en_buffer (.A(bias_en_l), .X(bias_en));
  sky130_fd_sc_hd__buf_2 ss_en_buffer (.A(ss_en_l), .X(ss_en));
  sky130_fd_sc_hd__buf_2 ss_done_buffer (.A(ss_done_l), .X(ss_done));
  sky130_fd_sc_hd__buf_2 ready_buffer (.A(ready_l), .X(ready));

endmodule
