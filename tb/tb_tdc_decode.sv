`timescale 1ps/1fs
// Exhaustive check of the TDC decoder, bubbles and saturation included.
module tb_tdc_decode;

  logic              clk_ref = 1'b0;
  logic              rst_n   = 1'b0;
  logic [11:0]       qc      = '0;
  logic [10:0]       qf      = '0;
  logic signed [7:0] phase;
  logic              sat, sat_late;
  logic [3:0]        coarse_sample, fine_sample;

  int failures = 0;
  int cases    = 0;

  always #2000 clk_ref = ~clk_ref;

  tdc_decode dut (.*);

  function automatic logic [11:0] coarse_code(int ones);
    return 12'((1 << ones) - 1);
  endfunction

  function automatic logic [10:0] fine_code(int ones);
    return 11'((1 << ones) - 1);
  endfunction

  // APPLY AND CHECK

  // Inputs change just after a rising edge and are checked just after the
  // falling edge, so a decoder on the wrong edge shows up as a stale value.
  task automatic apply(input logic [11:0] coarse, input logic [10:0] fine,
                       input int expected, input logic expected_sat, input logic expected_late,
                       input string label);
    @(posedge clk_ref);
    #100 qc = coarse;
    qf = fine;
    @(negedge clk_ref);
    #10;
    cases++;
    if (phase !== 8'(expected) || sat !== expected_sat || sat_late !== expected_late ||
        coarse_sample !== 4'($countones(coarse)) || fine_sample !== 4'($countones(fine))) begin
      failures++;
      $display("FAIL %s qc %b qf %b: phase %0d sat %b late %b coarse %0d fine %0d, expected %0d %b %b",
               label, coarse, fine, phase, sat, sat_late, coarse_sample, fine_sample, expected, expected_sat,
               expected_late);
    end
  endtask

  initial begin
    #5000 rst_n = 1'b1;

    // EVERY CODE

    for (int n = 0; n <= 12; n++)
      for (int m = 0; m <= 11; m++) begin
        if (n == 0)
          apply(coarse_code(n), fine_code(m), -52, 1'b1, 1'b0, "early");
        else if (n == 12)
          apply(coarse_code(n), fine_code(m), 52, 1'b1, 1'b1, "late");
        else
          apply(coarse_code(n), fine_code(m), 8 * n + m - 52, 1'b0, 1'b0, "linear");
      end

    // BUBBLES

    // A bubble swaps the two bits either side of the edge, so the count of
    // ones, and the decoded phase, must not move.
    for (int n = 2; n <= 10; n++)
      apply(coarse_code(n) ^ 12'(3 << (n - 1)), fine_code(5), 8 * n + 5 - 52, 1'b0, 1'b0, "coarse bubble");
    for (int m = 1; m <= 10; m++)
      apply(coarse_code(6), fine_code(m) ^ 11'(3 << (m - 1)), 48 + m - 52, 1'b0, 1'b0, "fine bubble");
    apply(12'b0000_0101_1111, fine_code(3), 8 * 6 + 3 - 52, 1'b0, 1'b0, "split edge");

    // SAMPLING EDGE

    @(negedge clk_ref);
    #100 qc = coarse_code(9);
    qf = fine_code(2);
    @(posedge clk_ref);
    #10;
    cases++;
    if (phase === 8'(8 * 9 + 2 - 52)) begin
      failures++;
      $display("FAIL phase changed before the falling edge");
    end
    @(negedge clk_ref);
    #10;
    cases++;
    if (phase !== 8'(8 * 9 + 2 - 52)) begin
      failures++;
      $display("FAIL phase not taken on the falling edge");
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "tdc_decode failed");
    $finish;
  end

endmodule
