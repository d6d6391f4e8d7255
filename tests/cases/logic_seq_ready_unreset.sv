// Sequencer with READY left out of the reset, an input of the reset test.

module bruma_seq #(
  parameter int BIAS_CYCLES = 64,
  parameter int SOFT_CYCLES = 256,
  parameter int SETTLE_CYCLES = 64
) (
  input  logic clk,      // 50 MHz, already gated by EN at the pin
  input  logic en,       // asynchronous, high runs the regulator
  input  logic por_n,    // VIN power-on reset, low while VIN is not valid
  output logic bias_en,
  output logic ss_en,
  output logic ss_done,
  output logic ready
);

  localparam int SS_AT = BIAS_CYCLES;
  localparam int DONE_AT = BIAS_CYCLES + SOFT_CYCLES;
  localparam int READY_AT = DONE_AT + SETTLE_CYCLES;
  localparam int COUNT_BITS = $clog2(READY_AT + 1);

  logic arst_n;
  logic gate_open;
  logic gclk;
  logic [1:0] sync;
  logic [COUNT_BITS-1:0] count;

  // RESET
  // EN and the power-on reset assert together and asynchronously. Release is
  // synchronised, so the first counted edge is two clocks after EN rises.
  assign arst_n = en & por_n;

  // CLOCK GATE
  // Latch-based gate, transparent while the clock is low, so gclk has no
  // glitch. It shuts the clock once READY is up.
  always_latch begin
    if (!clk) gate_open = !ready;
  end

  assign gclk = clk & gate_open;

  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  // SCHEDULE
  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      count <= '0;
      bias_en <= 1'b0;
      ss_en <= 1'b0;
      ss_done <= 1'b0;
    end else if (sync[1]) begin
      if (count != COUNT_BITS'(READY_AT)) count <= count + 1'b1;
      bias_en <= 1'b1;
      ss_en <= count >= COUNT_BITS'(SS_AT);
      ss_done <= count >= COUNT_BITS'(DONE_AT);
      ready <= count >= COUNT_BITS'(READY_AT);
    end
  end

endmodule
