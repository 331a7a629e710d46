`timescale 1ps/1fs
// Reset test of pll_ctrl that fails on any unknown output.
module tb_reset;

  logic              clk_ref = 1'b0;
  logic              rst_n;
  logic              running = 1'b0;
  logic [11:0]       qc      = 12'h03f;
  logic [9:0]        qf      = 10'h00f;
  logic [6:0]        coarse;
  logic [47:0]       fine;
  logic [3:0]        m, g;
  logic              cal, sat;
  logic signed [7:0] phase;

  int failures = 0;
  int unknown  = 0;

  always #2000 if (running) clk_ref = ~clk_ref;

  pll_ctrl dut (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .qc           (qc),
    .qf           (qf),
    .coarse_preset(7'd80),
    .fine_preset  (10'd392),
    .alpha        (8'd12),
    .rho          (8'd20),
    .ratio        (4'd8),
    .tda_gain     (4'b0111),
    .freeze       (1'b0),
    .coarse       (coarse),
    .fine         (fine),
    .m            (m),
    .g            (g),
    .cal          (cal),
    .phase        (phase),
    .sat          (sat)
  );

  logic [72:0] outputs;

  assign outputs = {coarse, fine, m, g, cal, phase, sat};

  // Each output bit that is x or z counts once per check.
  task automatic check_known(input string label);
    int bad;
    bad = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        bad++;
    if (bad != 0) begin
      $display("FAIL %s: %0d unknown output bits %b", label, bad, outputs);
      unknown += bad;
      failures++;
    end
  endtask

  task automatic check(input logic condition, input string label);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", label, $time);
    end
  endtask

  initial begin

    // RESET WITH NO CLOCK

    // The reset starts unknown, as at power-up, so its first assertion is
    // an edge for the asynchronous flops.
    #50 rst_n = 1'b0;
    #50;
    check_known("reset before any clock");
    check(fine == '0 && coarse == '0 && phase == '0 && !sat, "reset values without a clock");

    // SYNCHRONOUS RELEASE

    running = 1'b1;
    #5300 rst_n = 1'b1;
    #10;
    check(dut.reset_n == 1'b0, "internal reset held until the clock");
    repeat (2) @(posedge clk_ref);
    #10;
    check(dut.reset_n == 1'b1, "internal reset released after two edges");
    repeat (2) @(posedge clk_ref);
    #10;
    check_known("after release");
    check(coarse == 7'd80 && m == 4'd8 && g == 4'b0111 && cal == 1'b0, "static codes");
    check($countones(fine) == 24 || $countones(fine) == 25, "preset loaded");

    // RUNNING

    for (int i = 0; i < 20; i++) begin
      @(posedge clk_ref);
      #300 qc = 12'((1 << (i % 13)) - 1);
      qf = 10'((1 << (i % 11)) - 1);
      #10;
      check_known("running");
    end

    // ASYNCHRONOUS ASSERTION, CLOCK STOPPED

    @(posedge clk_ref);
    #700 running = 1'b0;
    #300 rst_n = 1'b0;
    #10;
    check_known("asserted mid-cycle");
    check(fine == '0 && coarse == '0 && m == '0 && phase == '0 && !sat, "asynchronous reset");
    #2000 rst_n = 1'b1;
    #10000;
    check(dut.reset_n == 1'b0 && fine == '0, "no release without a clock");
    check_known("released without a clock");

    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule
