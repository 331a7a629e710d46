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

  // SAMPLES ON BOTH EDGES OF CLK_DIV

  // Each flag flop takes the compare of the first sampling stages directly,
  // so it is itself the second synchronising stage. The count is sampled on
  // both clk_div edges, and five equal samples in a row (two clk_div periods)
  // raise the flag. That keeps the old tolerance of a divider up to twice the
  // reference frequency and brings the flag in half a period earlier.
  logic [2:0] rise_sampled, rise_previous, rise_older;   // first stages may go metastable
  logic [2:0] fall_sampled, fall_previous, fall_older;
  logic [1:0] rise_filled, fall_filled;                  // samples taken since reset, up to 3
  logic       rise_lor, fall_lor;
  logic       rise_still, fall_still;

  // Before a rising edge the newest sample is the falling one, and the other
  // way round.
  assign rise_still = (rise_filled == 2'd3) && (fall_filled == 2'd3) &&
                      (fall_sampled == rise_sampled) && (rise_sampled == fall_previous) &&
                      (fall_previous == rise_previous) && (rise_previous == fall_older);
  assign fall_still = (rise_filled == 2'd3) && (fall_filled == 2'd3) &&
                      (rise_sampled == fall_sampled) && (fall_sampled == rise_previous) &&
                      (rise_previous == fall_previous) && (fall_previous == rise_older);

  always_ff @(posedge clk_div or negedge rst_n_div) begin
    if (!rst_n_div) begin
      rise_sampled  <= '0;
      rise_previous <= '0;
      rise_older    <= '0;
      rise_filled   <= '0;
      rise_lor      <= 1'b0;
    end else begin
      rise_sampled  <= edge_gray;
      rise_previous <= rise_sampled;
      rise_older    <= rise_previous;
      rise_filled   <= rise_filled + 2'(rise_filled != 2'd3);
      rise_lor      <= rise_still;
    end
  end

  always_ff @(negedge clk_div or negedge rst_n_div) begin
    if (!rst_n_div) begin
      fall_sampled  <= '0;
      fall_previous <= '0;
      fall_older    <= '0;
      fall_filled   <= '0;
      fall_lor      <= 1'b0;
    end else begin
      fall_sampled  <= edge_gray;
      fall_previous <= fall_sampled;
      fall_older    <= fall_previous;
      fall_filled   <= fall_filled + 2'(fall_filled != 2'd3);
      fall_lor      <= fall_still;
    end
  end

  assign lor = rise_lor || fall_lor;

endmodule
