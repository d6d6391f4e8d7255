// Power-up with EN and the power-on reset unknown until 15 ns, then both low, with the clock gated by EN as at the pin.

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam int READY_TIMEOUT_CLOCKS = 500;

  logic clk_pin = 1'b0;
  logic en;                // unknown until driven, as while VIN rises
  logic por_n;
  logic bias_en, ss_en, ss_done, ready;
  int unknowns = 0;
  int samples = 0;

  bruma_seq dut (
    .clk(clk_pin & en),
    .en(en),
    .por_n(por_n),
    .bias_en(bias_en),
    .ss_en(ss_en),
    .ss_done(ss_done),
    .ready(ready)
  );

  always #10 clk_pin = ~clk_pin;

  task automatic sample(input string moment);
    logic [3:0] outputs;
    string names[4] = '{"bias_en", "ss_en", "ss_done", "ready"};
    outputs = {ready, ss_done, ss_en, bias_en};
    samples++;
    for (int i = 0; i < 4; i++) begin
      if ($isunknown(outputs[i])) begin
        unknowns++;
        if (unknowns <= 10) $display("reset: %s is %b %s, at %0t ps", names[i], outputs[i], moment, $time);
      end
    end
  endtask

  initial begin
    // RESET ASSERTED
    // Both inputs leave x at a nonzero time. Written as initial values they
    // would change before the flops wait on arst_n, and no reset would happen.
    #15;
    por_n = 1'b0;
    en = 1'b0;
    repeat (10) begin
      @(posedge clk_pin);
      #1 sample("while reset is held");
    end

    // POWER-ON RESET RELEASED, EN STILL LOW
    por_n = 1'b1;
    repeat (4) begin
      @(posedge clk_pin);
      #1 sample("with EN low");
    end

    // EN RELEASED
    #3 en = 1'b1;
    for (int clock = 0; ready !== 1'b1; clock++) begin
      // A known READY that never rises is no unknown, so the test then ends with no figure
      if (clock == READY_TIMEOUT_CLOCKS) begin
        $display("reset: READY never rose");
        if (unknowns == 0) $fatal(1);
        $display("unknowns = %0d", unknowns);
        $finish;
      end
      @(posedge clk_pin);
      #1 sample("after reset");
    end
    repeat (4) begin
      @(posedge clk_pin);
      #1 sample("after READY");
    end

    $display("reset: %0d samples of four outputs", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
