// Sequencer powered up in a bad state with EN already high, then reset by a power-on reset pulse.

`timescale 1ns / 1ps

module seq_powerup_tb;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic por_n = 1'b1;
  logic vgood = 1'b1;
  logic bias_en, ss_en, ss_done, ready;
  int failures = 0;
  int held_edges = 0;      // gated clock edges while the power-on reset is low
  real t_release;

  bruma_seq dut (.*);

  always #10 clk = ~clk;

  always @(posedge dut.gclk) if (!por_n) held_edges++;

  // READY up and the bias off: with the clock gated by READY, no edge ever
  // corrects this state unless a reset comes
  initial begin
    #1;
    force dut.ready = 1'b1;
    force dut.bias_en = 1'b0;
    force dut.ss_en = 1'b0;
    force dut.gate_open = 1'b0;
    #1;
    release dut.ready;
    release dut.bias_en;
    release dut.ss_en;
    release dut.gate_open;
  end

  initial begin
    #400;
    if (ready !== 1'b1 || bias_en !== 1'b0) begin
      $display("FAIL: the bad power-up state did not hold");
      failures++;
    end
    por_n = 1'b0;
    #100;
    if (ready !== 1'b0 || bias_en !== 1'b0) begin
      $display("FAIL: outputs not reset while the power-on reset is low");
      failures++;
    end
    if (held_edges != 0) begin
      $display("FAIL: %0d gated clock edges while the power-on reset is low", held_edges);
      failures++;
    end
    por_n = 1'b1;
    t_release = $realtime;
    wait (ready === 1'b1);
    if ($realtime - t_release < 7700 || $realtime - t_release > 7800) begin
      $display("FAIL: READY %0.1f ns after release", $realtime - t_release);
      failures++;
    end
    if (!(bias_en && ss_en && ss_done)) begin
      $display("FAIL: READY without bias, soft-start and bypass");
      failures++;
    end
    $display("seq_powerup failures = %0d", failures);
    $finish;
  end

  initial begin
    #20000;
    $display("FAIL: READY never rose");
    $display("seq_powerup failures = 1");
    $finish;
  end

endmodule
