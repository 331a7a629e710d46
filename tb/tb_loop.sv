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
  parameter int  RATIO         = 8;          // divider modulus M
  parameter int  FINE_PRESET   = 24 * 8;     // eighths of a fine unit
  parameter int  ALPHA         = 12;
  parameter int  RHO           = 20;

  localparam real PERIOD_PS = 4000.0;
  localparam real LSB_PS    = STAGE_PS / 8.0;
  localparam real F0_HZ     = FREQUENCY_HZ - (FINE_PRESET / 8 + OFFSET_UNITS) * FINE_STEP_HZ;
  localparam int  INDEX     = RATIO - 6;

  // Preset mode with the filter held; the hold is lifted by a second write.
  localparam logic [15:0] CTRL_HELD = 16'h00c1 | 16'(INDEX << 1);
  localparam logic [15:0] CTRL_RUN  = 16'h0041 | 16'(INDEX << 1);

  logic        clk_ref = 1'b0;
  logic        rst_n   = 1'b0;
  logic        enable  = 1'b0;
  logic [11:0] qc;
  logic [10:0] qf;
  logic [4:0]  s;
  logic [3:0]  addr    = '0;
  logic [15:0] wdata   = '0;
  logic        we      = 1'b0;
  logic [15:0] rdata;
  logic [6:0]  coarse;
  logic [47:0] fine;
  logic [3:0]  m, g;
  logic        cal, bias_en, bias_byp, dco_en, div_rst_n, sel, lor, mux_rst_n;
  logic        locked, cal_done, cal_fail;
  logic signed [7:0] phase;
  logic        sat;
  logic        dco, feedback;
  real         error_ps;

  always #(PERIOD_PS / 2) clk_ref = ~clk_ref;

  pll_ctrl dut (
    .clk_div(feedback),
    .*
  );

  assign phase = dut.tdc_phase;
  assign sat   = dut.tdc_sat;

  dco_model #(.F0_HZ(F0_HZ), .FINE_STEP_HZ(FINE_STEP_HZ)) oscillator (
    .enable(enable), .coarse(coarse), .fine(fine), .out(dco));

  divider_model #(.DELAY_PS(DIVIDER_PS)) divider (
    .clk(dco), .m(m), .rst_n(1'b1), .out(feedback), .state(s));

  tdc_model #(.STAGE_PS(STAGE_PS)) converter (
    .start(clk_ref), .stop(feedback), .qc(qc), .qf(qf), .error_ps(error_ps));

  // REGISTER PORT

  // The write lands on the rising edge that follows the negative edge where
  // it is set up.
  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk_ref);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge clk_ref);
    we    = 1'b0;
  endtask

  // START-UP

  // The DCO starts once the preset codes are out, timed so that the first
  // feedback edge lands INITIAL_PS after a reference edge. The filter stays
  // held until that edge has been measured; the write that releases it lands
  // on that same reference edge, so the first correction follows one cycle
  // later, as in the co-simulation decks.
  real first_half_ps, target_ps;
  int  failures = 0;
  int  worst_settled = 0;
  int  saturated = 0;
  int  count;
  int  history [0:CYCLES-1];

  initial begin
    #(10_000) rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    write_register(4'(2 + INDEX), {7'd64, 9'(FINE_PRESET)});
    write_register(4'(7 + INDEX), {8'(ALPHA), 8'(RHO)});
    write_register(4'd0, CTRL_HELD);
    wait (fine != '0);
    @(posedge clk_ref);
    target_ps     = $realtime + 2 * PERIOD_PS + INITIAL_PS;
    first_half_ps = 0.5e12 / (F0_HZ + $countones(fine) * FINE_STEP_HZ);
    fork
      #(target_ps - $realtime - first_half_ps - DIVIDER_PS) enable = 1'b1;
      begin
        @(posedge clk_ref);
        #(PERIOD_PS / 4);
        wdata = CTRL_RUN;
        we    = 1'b1;
        @(posedge clk_ref);
        #(PERIOD_PS / 4) we = 1'b0;
      end
    join

    // CLOSED LOOP

    // Cycle 0 is the measurement of the first feedback edge, taken while the
    // filter is still held.
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk_ref);
      #1;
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
    if (coarse != 7'd64 || m != 4'(RATIO) || g != 4'b0010 || cal !== 1'b0 || sel !== 1'b1 ||
        dco_en !== 1'b1 || div_rst_n !== 1'b1 || bias_byp !== 1'b0) begin
      $display("FAIL static codes");
      failures++;
    end
    if (locked !== 1'b1 || lor !== 1'b0 || mux_rst_n !== 1'b1) begin
      $display("FAIL lock flags: locked %b lor %b mux_rst_n %b", locked, lor, mux_rst_n);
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
