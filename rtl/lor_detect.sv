// Loss-of-reference flag, clocked from the divider output.
module lor_detect (
  input  logic clk_ref,
  input  logic clk_div,
  input  logic rst_n_ref,
  input  logic rst_n_div,
  output logic lor
);

  // REFERENCE EDGE COUNT

  logic [2:0] edge_count;
  logic [2:0] edge_gray;

  always_ff @(posedge clk_ref or negedge rst_n_ref) begin
    if (!rst_n_ref) begin
      edge_count <= '0;
      edge_gray  <= '0;
    end else begin
      edge_count <= edge_count + 3'd1;
      edge_gray  <= (edge_count + 3'd1) ^ ((edge_count + 3'd1) >> 1);
    end
  end

  // SAMPLES ON THE FALLING EDGE OF CLK_DIV

  // The flag flop takes the compare of the first sampling stage directly, so
  // it is itself the second synchronising stage. A full synchroniser ahead of
  // the compare would add one clk_div period and miss the three-period limit
  // in lock.
  logic [2:0] sampled;                 // first stage, may go metastable
  logic [2:0] previous;
  logic [2:0] older;
  logic [1:0] filled;                  // samples taken since reset, up to 3
  logic       still;

  assign still = (filled == 2'd3) && (sampled == previous) && (previous == older);

  always_ff @(negedge clk_div or negedge rst_n_div) begin
    if (!rst_n_div) begin
      sampled  <= '0;
      previous <= '0;
      older    <= '0;
      filled   <= '0;
      lor      <= 1'b0;
    end else begin
      sampled  <= edge_gray;
      previous <= sampled;
      older    <= previous;
      filled   <= filled + 2'(filled != 2'd3);
      lor      <= still;
    end
  end

endmodule
