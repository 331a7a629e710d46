`timescale 1ps/1fs
// Reset test of pll_ctrl that fails on any unknown output.
module tb_reset;

  logic        clk_ref     = 1'b0;
  logic        clk_div     = 1'b0;
  logic        rst_n;
  logic        ref_running = 1'b0;
  logic        div_running = 1'b0;
  logic [11:0] qc          = 12'h03f;
  logic [10:0] qf          = 11'h00f;
  logic [4:0]  s           = '0;
  logic [3:0]  addr        = '0;
  logic [15:0] wdata       = '0;
  logic        we          = 1'b0;
  logic [15:0] rdata;
  logic [6:0]  coarse;
  logic [47:0] fine;
  logic [3:0]  m, g;
  logic        cal, bias_en, bias_byp, dco_en, div_rst_n, sel, lor, mux_rst_n;
  logic        locked, cal_done, cal_fail;

  int failures = 0;
  int unknown  = 0;
  int lengths [6] = '{10, 90, 130, 200, 400, 700};

  always #2000 if (ref_running) clk_ref = ~clk_ref;
  always #1150 if (div_running) clk_div = ~clk_div;

  pll_ctrl dut (.*);

  logic [99:0] outputs;

  assign outputs = {rdata, coarse, fine, m, g, cal, bias_en, bias_byp, dco_en, div_rst_n, sel,
                    lor, mux_rst_n, locked, cal_done, cal_fail};

  // CHECKS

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

  task automatic check_reset_values(input string label);
    check(coarse == '0 && fine == '0 && m == '0 && g == '0 && !cal, {label, ": codes low"});
    check(!bias_en && !bias_byp && !dco_en && !div_rst_n, {label, ": analog off"});
    check(!sel && mux_rst_n && !lor, {label, ": output on bypass"});
    check(!locked && !cal_done && !cal_fail, {label, ": flags low"});
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk_ref);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge clk_ref);
    we    = 1'b0;
    addr  = 4'd1;
  endtask

  // Random converter and divider inputs after every rising edge, with the
  // register port reading a different address each cycle.
  task automatic run(input int cycles, input string label);
    for (int i = 0; i < cycles; i++) begin
      @(posedge clk_ref);
      #300;
      qc   = 12'((1 << ($urandom % 13)) - 1);
      qf   = 11'((1 << ($urandom % 12)) - 1);
      s    = 5'($urandom);
      addr = 4'(i);
      #10;
      check_known(label);
    end
  endtask

  // Reset asserted in the middle of a clk_ref cycle, with the reference
  // either still running or stopped, and released without a clock first.
  task automatic reset_from(input string label, input logic stop_clock);
    #700;
    if (stop_clock)
      ref_running = 1'b0;
    #300 rst_n = 1'b0;
    #10;
    check_known({label, ": asserted"});
    check_reset_values(label);
    #2000 rst_n = 1'b1;
    #10000;
    check_known({label, ": released"});
    if (stop_clock) begin
      check(dut.reset_n == 1'b0 && fine == '0, {label, ": no release without a clock"});
      ref_running = 1'b1;
    end

    // With the reference stopped, lor rises once the clk_div side is out
    // of reset, and falls a few clk_div cycles after the reference is back.
    repeat (6) @(posedge clk_ref);
    #10;
    check(dut.reset_n == 1'b1, {label, ": released after the clock"});
    check_reset_values({label, ": after release"});
  endtask

  initial begin

    // RESET WITH NO CLOCK

    // The reset starts unknown, as at power-up, so its first assertion is
    // an edge for the asynchronous flops.
    #50 rst_n = 1'b0;
    #50;
    check_known("reset before any clock");
    check_reset_values("reset without a clock");

    // SYNCHRONOUS RELEASE IN EACH DOMAIN

    ref_running = 1'b1;
    #5300 rst_n = 1'b1;
    #10;
    check(dut.reset_n == 1'b0, "clk_ref reset held until the clock");
    check(dut.reset_div_n == 1'b0, "clk_div reset held until the clock");
    repeat (2) @(posedge clk_ref);
    #10;
    check(dut.reset_n == 1'b1, "clk_ref reset released after two edges");
    check(dut.reset_div_n == 1'b0, "clk_div reset held without clk_div");
    div_running = 1'b1;
    repeat (2) @(posedge clk_div);
    #10;
    check(dut.reset_div_n == 1'b1, "clk_div reset released after two edges");
    check_known("after release");
    check_reset_values("idle");

    // FROM EVERY STEP OF CALIBRATION

    // Each run starts calibration on ratio 2 and stops after a different
    // number of cycles, which lands in the bias step, band search, the
    // later ratios, failure or lock depending on the random inputs.
    for (int i = 0; i < 6; i++) begin
      write_register(4'd0, 16'h0005);
      run(lengths[i], $sformatf("calibration, %0d cycles", lengths[i]));
      reset_from($sformatf("calibration, %0d cycles", lengths[i]), i % 2 == 1);
    end

    // FROM PRESET MODE

    write_register(4'd3, {7'd80, 9'd196});
    write_register(4'd0, 16'h0043);
    run(1, "preset");
    check(coarse == 7'd80 && sel && bias_en && dco_en && div_rst_n, "preset codes applied");
    check($countones(fine) == 24 || $countones(fine) == 25, "preset fine count");
    run(20, "preset running");
    reset_from("preset", 1'b0);

    // FROM HOLDOVER

    // clk_div keeps running while the reference stops, which raises lor.
    write_register(4'd0, 16'h0043);
    run(10, "preset before holdover");
    #700 ref_running = 1'b0;
    #20000;
    check(lor == 1'b1, "lor with the reference stopped");
    check_known("holdover");
    #300 rst_n = 1'b0;
    #10;
    check_known("holdover: asserted");
    check_reset_values("holdover");
    #2000 rst_n = 1'b1;
    ref_running = 1'b1;
    repeat (6) @(posedge clk_ref);
    #10;
    check_reset_values("holdover: after release");

    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule
