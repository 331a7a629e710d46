`timescale 1ps/1ps
// ngspice d_cosim wrapper around pll_ctrl, configured by parameters at compile time.
module pll_ctrl_cosim #(
  parameter int COARSE_PRESET = 64,
  parameter int FINE_PRESET   = 384,   // 6 integer, 4 fractional bits
  parameter int ALPHA         = 12,
  parameter int RHO           = 20,
  parameter int RATIO         = 8,
  parameter int TDA_GAIN      = 4'b0011
) (
  input  logic [24:0] in,              // clk_ref, rst_n, freeze, qc[11:0], qf[9:0]
  output logic [23:0] fine_high,       // fine[47:24]
  output logic [23:0] fine_low,        // fine[23:0]
  output logic [24:0] status           // coarse, m, g, cal, sat, phase
);

  // The Icarus shim keeps each port in one 32-bit word, so no port may be
  // wider than 32 bits and the fine bus is split in two. Ports map to the
  // d_cosim node lists in declaration order, most significant bit first.

  logic [47:0] fine;
  logic [6:0]  coarse;
  logic [3:0]  m, g;
  logic        cal, sat;
  logic [7:0]  phase;

  pll_ctrl core (
    .clk_ref      (in[24]),
    .rst_n        (in[23]),
    .freeze       (in[22]),
    .qc           (in[21:10]),
    .qf           (in[9:0]),
    .coarse_preset(7'(COARSE_PRESET)),
    .fine_preset  (10'(FINE_PRESET)),
    .alpha        (8'(ALPHA)),
    .rho          (8'(RHO)),
    .ratio        (4'(RATIO)),
    .tda_gain     (4'(TDA_GAIN)),
    .coarse       (coarse),
    .fine         (fine),
    .m            (m),
    .g            (g),
    .cal          (cal),
    .phase        (phase),
    .sat          (sat)
  );

  assign fine_high = fine[47:24];
  assign fine_low  = fine[23:0];
  assign status    = {coarse, m, g, cal, sat, phase};

endmodule
