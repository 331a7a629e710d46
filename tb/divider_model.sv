`timescale 1ps/1fs
// Behavioural divide-by-2 and divide-by-M with a fixed clock-to-out delay.
module divider_model #(
  parameter real DELAY_PS = 60.0
) (
  input  logic       clk,
  input  logic [3:0] m,
  output logic       out
);

  logic       half;
  logic [3:0] count;
  logic       divided;

  initial begin
    half  = 1'b0;
    count = 4'd15;
    out   = 1'b0;
  end

  always @(posedge clk) half <= ~half;

  // The count starts at its terminal value, so the first divide-by-2 edge
  // is also the first output edge.
  always @(posedge half) count <= (count >= m - 4'd1) ? 4'd0 : count + 4'd1;

  assign divided = (count < (m >> 1));

  always @(divided) out <= #(DELAY_PS) divided;

endmodule
