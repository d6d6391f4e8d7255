// Wake-up sequencer of the BRUMA regulator: bias, soft-start, then READY while VIN is good.

module bruma_seq #(
  parameter int BIAS_CYCLES = 64,
  parameter int SOFT_CYCLES = 256,
  parameter int SETTLE_CYCLES = 64
) (
  input  logic clk,      // 50 MHz, already gated by EN at the pin
  input  logic en,       // asynchronous, high runs the regulator
  input  logic por_n,    // VIN power-on reset, low as VIN comes up from 0 V until its release
  input  logic vgood,    // asynchronous, high while VIN is above the VIN-good threshold
  output logic bias_en,
  output logic ss_en,
  output logic ss_done,
  output logic ready
);

  localparam int SS_AT = BIAS_CYCLES;
  localparam int DONE_AT = BIAS_CYCLES + SOFT_CYCLES;
  localparam int READY_AT = DONE_AT + SETTLE_CYCLES;
  localparam int COUNT_BITS = $clog2(READY_AT + 1);
  localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);

  logic arst_n;
  logic good_rst_n;
  logic gate_open;
  logic gclk;
  logic [1:0] sync;
  logic [1:0] good_sync;
  logic [COUNT_BITS-1:0] count;
  logic [SETTLE_BITS-1:0] settle;
  logic settled;

  // RESET
  // EN and the power-on reset assert together and asynchronously. Release is
  // synchronised, so the first counted edge is two clocks after EN rises.
  assign arst_n = en & por_n;

  // A VGOOD sag clears READY and the VIN-good wait and leaves the schedule running
  assign good_rst_n = arst_n & vgood;

  // CLOCK GATE
  // Latch-based gate, transparent while the clock is low, so gclk has no
  // glitch. It is open while READY is low and the reset is released, so a
  // slow VIN ramp under the power-on reset clocks nothing, and shuts once
  // READY is up.
  always_latch begin
    if (!clk) gate_open = arst_n & !ready;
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
    end
  end

  // VIN-GOOD WAIT
  // Any VGOOD low pulse, however short, restarts the wait, so chatter at the
  // threshold gives one READY rise after the last VGOOD rise.
  always_ff @(posedge gclk or negedge good_rst_n) begin
    if (!good_rst_n) begin
      good_sync <= 2'b00;
      settle <= '0;
    end else begin
      good_sync <= {good_sync[0], 1'b1};
      if (good_sync[1] && !settled) settle <= settle + 1'b1;
    end
  end

  assign settled = settle == SETTLE_BITS'(SETTLE_CYCLES);

  // READY
  // VGOOD low clears READY at once. A clear on a clock edge would never come,
  // because the gate stops the clock while READY is high.
  always_ff @(posedge gclk or negedge good_rst_n) begin
    if (!good_rst_n) begin
      ready <= 1'b0;
    end else begin
      ready <= settled && count >= COUNT_BITS'(READY_AT);
    end
  end

endmodule
