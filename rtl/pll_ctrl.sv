// Control logic for the first closed loop, running from preset codes.
module pll_ctrl (
  input  logic              clk_ref,
  input  logic              rst_n,
  input  logic [11:0]       qc,
  input  logic [9:0]        qf,
  input  logic [6:0]        coarse_preset,
  input  logic [9:0]        fine_preset,   // 6 integer, 4 fractional bits
  input  logic [7:0]        alpha,
  input  logic [7:0]        rho,
  input  logic [3:0]        ratio,
  input  logic [3:0]        tda_gain,
  input  logic              freeze,
  output logic [6:0]        coarse,
  output logic [47:0]       fine,
  output logic [3:0]        m,
  output logic [3:0]        g,
  output logic              cal,
  output logic signed [7:0] phase,
  output logic              sat
);

  // RESET SYNCHRONISER

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // PRESET LOAD

  logic started;

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      started <= 1'b0;
    else
      started <= 1'b1;
  end

  // STATIC CODES

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      coarse <= '0;
      m      <= '0;
      g      <= '0;
    end else begin
      coarse <= coarse_preset;
      m      <= ratio;
      g      <= tda_gain;
    end
  end

  assign cal = 1'b0;

  // PHASE DETECTOR AND FILTER

  logic        sat_late;
  logic [17:0] word;
  logic [5:0]  count;

  tdc_decode decode (
    .clk_ref (clk_ref),
    .rst_n   (reset_n),
    .qc      (qc),
    .qf      (qf),
    .phase   (phase),
    .sat     (sat),
    .sat_late(sat_late)
  );

  loop_filter filter (
    .clk_ref (clk_ref),
    .rst_n   (reset_n),
    .phase   (phase),
    .alpha   (alpha),
    .rho     (rho),
    .load    (!started),
    .preset  (fine_preset),
    .freeze  (freeze),
    .word    (word),
    .count   (count),
    .fine    (fine)
  );

endmodule
