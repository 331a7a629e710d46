`timescale 1ps/1fs
// Closed loop around pll_ctrl with behavioural DCO, dividers and TDC.
module tb_loop;

  // LOOP SETTINGS

  parameter int  CYCLES        = 100;
  parameter int  SETTLE_CYCLES = 32;
  parameter int  TOLERANCE     = 3;          // fine LSBs
  parameter real INITIAL_PS    = 20.0;
  parameter real FREQUENCY_HZ  = 4.0e9;      // DCO at the preset count
  parameter real FINE_STEP_HZ  = 1.4e6;
  parameter int  OFFSET_UNITS  = 2;          // preset error in fine units
  parameter real STAGE_PS      = 12.0;
  parameter real DIVIDER_PS    = 60.0;
  parameter int  RATIO         = 8;
  parameter int  FINE_PRESET   = 24 * 16;
  parameter int  ALPHA         = 12;
  parameter int  RHO           = 20;

  localparam real PERIOD_PS = 4000.0;
  localparam real LSB_PS    = STAGE_PS / 8.0;
  localparam real F0_HZ     = FREQUENCY_HZ - (FINE_PRESET / 16 + OFFSET_UNITS) * FINE_STEP_HZ;

  logic        clk_ref = 1'b0;
  logic        rst_n   = 1'b0;
  logic        freeze  = 1'b1;
  logic        enable  = 1'b0;
  logic [11:0] qc;
  logic [9:0]  qf;
  logic [6:0]  coarse;
  logic [47:0] fine;
  logic [3:0]  m, g;
  logic        cal, sat;
  logic signed [7:0] phase;
  logic        dco, feedback;
  real         error_ps;

  always #(PERIOD_PS / 2) clk_ref = ~clk_ref;

  pll_ctrl dut (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .qc           (qc),
    .qf           (qf),
    .coarse_preset(7'd64),
    .fine_preset  (10'(FINE_PRESET)),
    .alpha        (8'(ALPHA)),
    .rho          (8'(RHO)),
    .ratio        (4'(RATIO)),
    .tda_gain     (4'b0011),
    .freeze       (freeze),
    .coarse       (coarse),
    .fine         (fine),
    .m            (m),
    .g            (g),
    .cal          (cal),
    .phase        (phase),
    .sat          (sat)
  );

  dco_model #(.F0_HZ(F0_HZ), .FINE_STEP_HZ(FINE_STEP_HZ)) oscillator (
    .enable(enable), .fine(fine), .out(dco));

  divider_model #(.DELAY_PS(DIVIDER_PS)) divider (
    .clk(dco), .m(m), .out(feedback));

  tdc_model #(.STAGE_PS(STAGE_PS)) converter (
    .start(clk_ref), .stop(feedback), .qc(qc), .qf(qf), .error_ps(error_ps));

  // START-UP

  // The DCO starts once the preset codes are out, timed so that the first
  // feedback edge lands INITIAL_PS after a reference edge. The filter stays
  // frozen until that edge has been measured.
  real first_half_ps, target_ps;
  int  failures = 0;
  int  worst_settled = 0;
  int  saturated = 0;
  int  count;
  int  history [0:CYCLES-1];

  initial begin
    #(10_000) rst_n = 1'b1;
    wait (fine != '0);
    @(posedge clk_ref);
    target_ps     = $realtime + 2 * PERIOD_PS + INITIAL_PS;
    first_half_ps = 0.5e12 / (F0_HZ + $countones(fine) * FINE_STEP_HZ);
    #(target_ps - $realtime - first_half_ps - DIVIDER_PS) enable = 1'b1;

    // CLOSED LOOP

    // Cycle 0 is the measurement of the first feedback edge, taken while the
    // filter is still frozen.
    @(posedge clk_ref);
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk_ref);
      #1;
      if (cycle == 0)
        #(PERIOD_PS / 4) freeze = 1'b0;
      count = $countones(fine);
      history[cycle] = phase;
      $display("cycle %3d phase %4d lsb error %7.2f ps fine %2d word %8.4f%s", cycle, phase,
               error_ps, count, dut.filter.word / 4096.0, sat ? " sat" : "");
      if (cycle >= CYCLES - SETTLE_CYCLES) begin
        if (sat)
          saturated++;
        if (phase > worst_settled || -phase > worst_settled)
          worst_settled = (phase < 0) ? -phase : phase;
      end
    end

    // CHECKS

    if (INITIAL_PS > -60.0 && INITIAL_PS < 60.0 ?
        history[0] - INITIAL_PS / LSB_PS > 1.5 || INITIAL_PS / LSB_PS - history[0] > 1.5 :
        history[0] != (INITIAL_PS > 0.0 ? 52 : -52)) begin
      $display("FAIL first phase %0d lsb for %0.1f ps", history[0], INITIAL_PS);
      failures++;
    end
    if (worst_settled > TOLERANCE || saturated != 0) begin
      $display("FAIL phase reached %0d lsb over the last %0d cycles", worst_settled, SETTLE_CYCLES);
      failures++;
    end
    if (coarse != 7'd64 || m != 4'(RATIO) || g != 4'b0011 || cal !== 1'b0) begin
      $display("FAIL static codes");
      failures++;
    end
    $display("settled_phase_lsb = %0d", worst_settled);
    $display("final_fine_word = %0.4f", dut.filter.word / 4096.0);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "closed loop failed");
    $finish;
  end

endmodule
