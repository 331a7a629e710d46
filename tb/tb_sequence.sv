`timescale 1ps/1fs
// Start-up, write of N, holdover and cal_fail of pll_ctrl around behavioural models.
module tb_sequence;

  parameter real F0_HZ          = 3.95e9;    // coarse 64, fine 0
  parameter real COARSE_STEP_HZ = 36.0e6;
  parameter real FINE_STEP_HZ   = 1.4e6;
  parameter int  START_LIMIT    = 1200;      // cycles

  localparam real PERIOD_PS = 4000.0;

  localparam logic [3:0] LOCKED_STATE   = 4'd7;
  localparam logic [3:0] FAIL_STATE     = 4'd10;
  localparam logic [3:0] HOLDOVER_STATE = 4'd9;

  logic        clk_ref     = 1'b0;
  logic        ref_running = 1'b1;
  logic        rst_n       = 1'b0;
  logic        broken      = 1'b0;       // feedback stuck low
  logic [11:0] qc;
  logic [10:0] qf;
  logic [4:0]  s;
  logic [3:0]  addr  = 4'd1;
  logic [15:0] wdata = '0;
  logic        we    = 1'b0;
  logic [15:0] rdata;
  logic [6:0]  coarse;
  logic [47:0] fine;
  logic [3:0]  m, g;
  logic        cal, bias_en, bias_byp, dco_en, div_rst_n, sel, lor, mux_rst_n;
  logic        locked, cal_done, cal_fail;
  logic        dco, divided, clk_div;
  real         error_ps;

  always #(PERIOD_PS / 2) if (ref_running) clk_ref = ~clk_ref;

  pll_ctrl dut (.*);

  dco_model #(.F0_HZ(F0_HZ), .FINE_STEP_HZ(FINE_STEP_HZ), .COARSE_STEP_HZ(COARSE_STEP_HZ)) oscillator (
    .enable(dco_en), .coarse(coarse), .fine(fine), .out(dco));

  divider_model divider (
    .clk(dco), .m(m), .rst_n(div_rst_n), .out(divided), .state(s));

  assign clk_div = divided & !broken;

  tdc_model converter (
    .start(clk_ref), .stop(clk_div), .qc(qc), .qf(qf), .error_ps(error_ps));

  int failures = 0;
  int cycle    = 0;

  task automatic check(input logic condition, input string label);
    if (!condition) begin
      failures++;
      $display("FAIL %s at cycle %0d", label, cycle);
    end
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

  // STATE LOG

  logic [3:0] state_seen = '0;
  int         entered    = 0;

  always @(posedge clk_ref) begin
    cycle <= cycle + 1;
    #1;
    if (dut.state != state_seen) begin
      $display("cycle %5d state %2d -> %2d after %0d cycles, ratio %0d coarse %0d", cycle, state_seen,
               dut.state, cycle - entered, dut.work, coarse);
      state_seen = dut.state;
      entered    = cycle;
    end
  end

  // +trace prints every cycle
  always @(posedge clk_ref) begin
    #2;
    if ($test$plusargs("trace"))
      $display("trace %5d st %2d t %3d c %3d m %2d ce %4d wide %b ph %5d tdc %4d int %7.3f lk %b en %b rst %b ld %b hd %b io %b",
               cycle, dut.state, dut.control.timer, coarse, m, dut.count_error, dut.wide,
               dut.filter_phase, dut.tdc_phase, dut.integral / 4096.0, locked, dco_en, div_rst_n, dut.filter_load, dut.filter_hold, dut.integral_only);
  end

  // WRITE OF N ORDER

  // sel must be low before M moves, M must move on a falling edge, and the
  // codes must follow on the next rising edge.
  real m_time, coarse_time, sel_low_time;
  logic [3:0] m_seen;

  always @(m) m_time = $realtime;
  always @(coarse) coarse_time = $realtime;
  always @(negedge sel) sel_low_time = $realtime;

  int          start, bias_start, bias_cycles;
  logic [15:0] band_word, gain_word;

  // WATCHDOG

  // A step that never comes ends the run, so the bench cannot hang.
  initial begin
    #(6000 * PERIOD_PS);
    $display("FAIL watchdog at cycle %0d in state %0d", cycle, dut.state);
    $display("failures = %0d", failures + 1);
    $fatal(1, "sequence test stopped by its watchdog");
  end

  initial begin
    #10_000 rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    // START-UP AT N = 16

    write_register(4'd0, 16'h0005);
    wait (bias_en == 1'b1);
    bias_start = cycle;
    wait (dco_en == 1'b0);
    bias_cycles = cycle - bias_start;
    start = cycle;
    wait (dut.state == LOCKED_STATE || dut.state == FAIL_STATE || cycle > start + START_LIMIT);
    $display("startup_cycles = %0d", cycle - bias_start);
    check(dut.state == LOCKED_STATE && cal_done && !cal_fail, "start-up reaches lock");
    repeat (40) @(posedge clk_ref);
    #10;
    check(locked && sel && m == 4'd8 && !bias_byp, "locked at N = 16 on the DCO");
    check(dut.tdc_phase <= 3 && dut.tdc_phase >= -3, "phase in lock");
    $display("bias_cycles = %0d", bias_cycles);
    check(bias_cycles == 84 || bias_cycles == 85, "bias step of 84 cycles");
    for (int i = 0; i < 5; i++) begin
      band_word = dut.band[i];
      gain_word = dut.gain[i];
      $display("band %0d coarse %0d word %0.3f gain %0d/64 %0d/4096 valid %b", i, band_word[15:9],
               band_word[8:0] / 8.0, gain_word[15:8], gain_word[7:0], dut.control.valid[i]);
    end
    $display("trim %b", dut.trim);

    // WRITE OF N TO 20

    write_register(4'd0, 16'h0009);
    #10;
    check(!locked, "locked drops on the write of N");
    wait (m == 4'd10);
    #1;
    check(sel_low_time < m_time - 2 * PERIOD_PS, "bypass before the new M");
    check(clk_ref == 1'b0, "M launched on a falling edge");
    @(posedge clk_ref);
    #1;
    check(coarse_time > m_time && coarse_time - m_time < PERIOD_PS, "codes on the next rising edge");
    start = cycle;
    wait (dut.state == LOCKED_STATE || dut.state == FAIL_STATE || cycle > start + 400);
    $display("relock_cycles = %0d", cycle - start);
    check(dut.state == LOCKED_STATE && locked, "relock at N = 20");
    repeat (20) @(posedge clk_ref);

    // HOLDOVER

    @(posedge clk_ref);
    #700 ref_running = 1'b0;
    #30_000;
    check(lor && !locked && mux_rst_n, "holdover flags with settled codes");
    ref_running = 1'b1;
    wait (dut.state == HOLDOVER_STATE);
    start = cycle;
    wait (dut.state == LOCKED_STATE || dut.state == FAIL_STATE || cycle > start + 400);
    $display("holdover_return_cycles = %0d", cycle - start);
    check(dut.state == LOCKED_STATE && !lor, "relock after the reference returns");
    repeat (20) @(posedge clk_ref);

    // CAL_FAIL WITH NO FEEDBACK

    broken = 1'b1;
    write_register(4'd0, 16'h0025);
    start = cycle;
    wait (dut.state == FAIL_STATE || cycle > start + START_LIMIT);
    $display("fail_cycles = %0d", cycle - start);
    check(cal_fail && !sel && !cal_done, "no feedback ends in cal_fail");
    repeat (10) @(posedge clk_ref);
    check(dut.state == FAIL_STATE, "stays in FAIL");

    // RECALIBRATE

    broken = 1'b0;
    write_register(4'd0, 16'h0025);
    start = cycle;
    wait (dut.state == LOCKED_STATE || dut.state == FAIL_STATE || cycle > start + START_LIMIT);
    $display("recalibration_cycles = %0d", cycle - start);
    check(dut.state == LOCKED_STATE && cal_done && !cal_fail, "recalibration reaches lock");

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "sequence test failed");
    $finish;
  end

endmodule
