`timescale 1ps/1fs
// Behavioural two-step TDC with thermometer outputs.
module tdc_model #(
  parameter real STAGE_PS    = 12.0,
  parameter real STOP_STAGES = 6.5,
  parameter real VALID_PS    = 1200.0,
  parameter real WINDOW_PS   = 2000.0
) (
  input  logic        start,
  input  logic        stop,
  output logic [11:0] qc,
  output logic [10:0] qf,
  output real         error_ps      // stop minus start, for the testbench
);

  real start_time, stop_time, delay;
  int  coarse, fine;

  initial begin
    qc        = '0;
    qf        = '0;
    error_ps  = 0.0;
    stop_time = -1.0e9;
  end

  always @(posedge stop) stop_time = $realtime;

  // A stop that has not arrived within the window reads as late, which is
  // where the real line ends up when the stop flops never fire early.
  always @(posedge start) begin
    start_time = $realtime;
    #(VALID_PS);
    if (stop_time < start_time - WINDOW_PS)
      error_ps = 1.0e6;
    else
      error_ps = stop_time - start_time;
    delay  = error_ps + STOP_STAGES * STAGE_PS;
    coarse = (delay < 0.0) ? 0 : $rtoi(delay / STAGE_PS);
    if (coarse > 12)
      coarse = 12;
    fine = $rtoi((delay - coarse * STAGE_PS) / (STAGE_PS / 8.0));
    if (delay < 0.0 || fine < 0)
      fine = 0;
    if (fine > 11)
      fine = 11;
    qc = 12'((1 << coarse) - 1);
    qf = 11'((1 << fine) - 1);
  end

endmodule
