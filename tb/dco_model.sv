`timescale 1ps/1fs
// Behavioural DCO whose frequency is linear in the coarse code and the fine count.
module dco_model #(
  parameter real F0_HZ          = 3.9664e9,  // at fine count 0 and coarse code 64
  parameter real FINE_STEP_HZ   = 1.4e6,
  parameter real COARSE_STEP_HZ = 0.0
) (
  input  logic        enable,
  input  logic [6:0]  coarse,
  input  logic [47:0] fine,
  output logic        out
);

  real frequency_hz;

  always @* frequency_hz = F0_HZ + (int'(coarse) - 64) * COARSE_STEP_HZ + $countones(fine) * FINE_STEP_HZ;

  initial out = 1'b0;

  // The half period is taken from the code at each edge, so a code change
  // lands on the next half cycle without a phase step. Enable restarts the
  // ring from a known phase, as the sequencer's restarts expect.
  always @(posedge enable) begin : running
    forever #(0.5e12 / frequency_hz) out = ~out;
  end

  always @(negedge enable) begin
    disable running;
    out = 1'b0;
  end

endmodule
