`timescale 1ps/1fs
// Behavioural divide-by-2 and divide-by-M with a fixed clock-to-out delay.
module divider_model #(
  parameter real DELAY_PS = 60.0
) (
  input  logic       clk,
  input  logic [3:0] m,
  input  logic       rst_n,
  output logic       out,
  output logic [4:0] state        // Johnson state s4..s0
);

  logic       half;
  logic [3:0] count;
  logic       divided;
  logic [4:0] pattern;

  initial begin
    half  = 1'b0;
    count = 4'd15;
    out   = 1'b0;
    state = '0;
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      half <= 1'b0;
    else
      half <= ~half;

  // The count starts at its terminal value, so the first divide-by-2 edge
  // is also the first output edge.
  always @(posedge half or negedge rst_n)
    if (!rst_n)
      count <= 4'd15;
    else
      count <= (count >= m - 4'd1) ? 4'd0 : count + 4'd1;

  assign divided = (count < ((m + 4'd1) >> 1));

  // STATE BITS

  // The output is s0 from its own flop, so it rises as the count enters
  // 10000 and count 0 is position 0. Odd M skips the all-zero state.
  function automatic logic [4:0] johnson(input int position, input int modulus);
    int length;
    logic [4:0] bits;
    length = (modulus + 1) / 2;
    bits   = '0;
    for (int i = 0; i < 5; i++)
      if (position < length)
        bits[i] = (i <= position);
      else
        bits[i] = (i > position - length) && (i < length);
    return bits;
  endfunction

  always @* pattern = (count >= m || m < 4'd6) ? 5'd0 : johnson(int'(count), int'(m));

  always @(divided) out <= #(DELAY_PS) divided;
  always @(pattern) state <= #(DELAY_PS) pattern;

endmodule
