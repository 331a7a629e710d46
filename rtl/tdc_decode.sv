// Thermometer-to-phase decoder for the two-step TDC.
module tdc_decode (
  input  logic              clk_ref,
  input  logic              rst_n,
  input  logic [11:0]       qc,
  input  logic [10:0]       qf,
  output logic signed [7:0] phase,     // fine LSBs, positive when feedback is late
  output logic              sat,
  output logic              sat_late,
  output logic [3:0]        coarse_sample,       // raw counts, for the gain trim
  output logic [3:0]        fine_sample
);

  localparam int ZERO_CODE = 52;       // 6.5 coarse stages of stop delay
  localparam int SAT_CODE  = 52;

  // BUBBLE-TOLERANT COUNTS

  function automatic logic [3:0] count_coarse(input logic [11:0] bits);
    logic [3:0] total;
    total = '0;
    for (int i = 0; i < 12; i++)
      total = total + 4'(bits[i]);
    return total;
  endfunction

  function automatic logic [3:0] count_fine(input logic [10:0] bits);
    logic [3:0] total;
    total = '0;
    for (int i = 0; i < 11; i++)
      total = total + 4'(bits[i]);
    return total;
  endfunction

  logic [3:0]        coarse_count;
  logic [3:0]        fine_count;
  logic signed [7:0] phase_next;
  logic              early, late;

  assign coarse_count = count_coarse(qc);
  assign fine_count   = count_fine(qf);
  assign early        = (coarse_count == 4'd0);
  assign late         = (coarse_count == 4'd12);

  // SATURATED PHASE

  // Beyond the linear range the fine count means nothing, so the phase is
  // pinned to +-6.5 stages and the loop acts as a bang-bang detector.
  always_comb begin
    if (early)
      phase_next = -8'(SAT_CODE);
    else if (late)
      phase_next = 8'(SAT_CODE);
    else
      phase_next = 8'({4'd0, coarse_count} * 8'd8 + {4'd0, fine_count} - 8'(ZERO_CODE));
  end

  // FALLING-EDGE SAMPLE

  // The TDC result settles about 1.2 ns after the later edge, so it is taken
  // on the falling edge of clk_ref, 2 ns after the reference edge.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= '0;
      sat         <= 1'b0;
      sat_late    <= 1'b0;
      coarse_sample <= '0;
      fine_sample <= '0;
    end else begin
      phase       <= phase_next;
      sat         <= early | late;
      sat_late    <= late;
      coarse_sample <= coarse_count;
      fine_sample <= fine_count;
    end
  end

endmodule
