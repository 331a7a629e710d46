`timescale 1ps/1fs
// Behavioural DCO whose frequency is linear in the fine count.
module dco_model #(
  parameter real F0_HZ        = 3.9664e9,  // at fine count 0
  parameter real FINE_STEP_HZ = 1.4e6
) (
  input  logic        enable,
  input  logic [47:0] fine,
  output logic        out
);

  real frequency_hz;

  always @* frequency_hz = F0_HZ + $countones(fine) * FINE_STEP_HZ;

  // The half period is taken from the code at each edge, so a code change
  // lands on the next half cycle without a phase step.
  initial begin
    out = 1'b0;
    wait (enable);
    forever #(0.5e12 / frequency_hz) out = ~out;
  end

endmodule
