// Power-up with EN, the power-on reset and VGOOD unknown until 15 ns, with the clock gated by EN as at the pin.

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam int READY_TIMEOUT_CLOCKS = 500;

  logic clk_pin = 1'b0;
  logic en;                // unknown until driven, as while VIN rises
  logic por_n;
  logic vgood;
  logic bias_en, ss_en, ss_done, ready;
  int unknowns = 0;
  int samples = 0;

  bruma_seq dut (
    .clk(clk_pin & en),
    .en(en),
    .por_n(por_n),
    .vgood(vgood),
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

  // A known READY that never rises is no unknown, so the test then ends with no figure
  task automatic wait_ready(input string moment);
    for (int clock = 0; ready !== 1'b1; clock++) begin
      if (clock == READY_TIMEOUT_CLOCKS) begin
        $display("reset: READY never rose %s", moment);
        if (unknowns == 0) $fatal(1);
        $display("unknowns = %0d", unknowns);
        $finish;
      end
      @(posedge clk_pin);
      #1 sample(moment);
    end
  endtask

  initial begin
    // RESET ASSERTED
    // The inputs leave x at a nonzero time. Written as initial values they
    // would change before the flops wait on arst_n, and no reset would happen.
    #15;
    por_n = 1'b0;
    en = 1'b0;
    vgood = 1'b0;
    repeat (10) begin
      @(posedge clk_pin);
      #1 sample("while reset is held");
    end

    // POWER-ON RESET RELEASED, EN STILL LOW
    por_n = 1'b1;
    vgood = 1'b1;
    repeat (4) begin
      @(posedge clk_pin);
      #1 sample("with EN low");
    end

    // EN RELEASED
    #3 en = 1'b1;
    wait_ready("after reset");
    repeat (4) begin
      @(posedge clk_pin);
      #1 sample("after READY");
    end

    // VGOOD DROPPED AFTER READY
    // The logic bench judges READY's timing. Here a READY that stays up is
    // only named, because the samples that follow still count unknowns.
    #3 vgood = 1'b0;
    #1 sample("as VGOOD falls");
    if (ready !== 1'b0) $display("reset: READY still high with VGOOD low");
    repeat (4) begin
      @(posedge clk_pin);
      #1 sample("with VGOOD low");
    end

    // VGOOD RETURNED
    #3 vgood = 1'b1;
    wait_ready("after VGOOD returned");
    repeat (4) begin
      @(posedge clk_pin);
      #1 sample("after READY returned");
    end

    $display("reset: %0d samples of four outputs", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
