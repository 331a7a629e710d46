// Lock detector on the mean and mean magnitude of the last 16 TDC readings.
module lock_detect (
  input  logic              clk_ref,
  input  logic              rst_n,
  input  logic              lor,       // clk_div domain, clears at once
  input  logic              clear,
  input  logic              enable,
  input  logic signed [7:0] phase,     // fine LSBs, from the falling-edge register
  input  logic              sat,
  output logic              locked
);

  localparam int WINDOW    = 16;
  localparam int MEAN_MAX  = 3 * WINDOW;
  localparam int MAG_MAX   = 6 * WINDOW;
  localparam int LOSS_RUN  = 4;

  // RESET ON LOSS OF REFERENCE

  // lor may arrive while clk_ref is stopped, so it clears every flop here
  // asynchronously; the release is retimed to clk_ref to keep the window
  // registers consistent.
  logic running;

  synchroniser hold (
    .clk  (clk_ref),
    .rst_n(rst_n & ~lor),
    .d    (1'b1),
    .q    (running)
  );

  // WINDOW OF READINGS

  logic signed [7:0]  readings [WINDOW];
  logic signed [11:0] sum;
  logic [11:0]        magnitude_sum;
  logic [4:0]         clean_run;       // unsaturated readings since the last restart or saturation
  logic [2:0]         sat_run;

  function automatic logic [8:0] magnitude(input logic signed [7:0] value);
    return value < 0 ? 9'(-$signed({value[7], value})) : 9'(value);
  endfunction

  logic signed [7:0]  oldest;
  logic signed [11:0] sum_next;
  logic [11:0]        magnitude_sum_next;
  logic [4:0]         clean_run_next;
  logic [2:0]         sat_run_next;
  logic               window_good, lost;

  assign oldest             = readings[WINDOW-1];
  assign sum_next           = sum + 12'(phase) - 12'(oldest);
  assign magnitude_sum_next = magnitude_sum + 12'(magnitude(phase)) - 12'(magnitude(oldest));
  assign clean_run_next     = sat ? 5'd0 : clean_run + 5'(clean_run != 5'(WINDOW));
  assign sat_run_next       = sat ? sat_run + 3'(sat_run != 3'(LOSS_RUN)) : 3'd0;

  assign window_good = (clean_run_next == 5'(WINDOW))
                    && (sum_next <= 12'(MEAN_MAX)) && (sum_next >= -12'(MEAN_MAX))
                    && (magnitude_sum_next <= 12'(MAG_MAX));
  assign lost        = (sat_run_next == 3'(LOSS_RUN));

  always_ff @(posedge clk_ref or negedge running) begin
    if (!running) begin
      for (int i = 0; i < WINDOW; i++)
        readings[i] <= '0;
      sum           <= '0;
      magnitude_sum <= '0;
      clean_run     <= '0;
      sat_run       <= '0;
      locked        <= 1'b0;
    end else if (clear || !enable) begin
      for (int i = 0; i < WINDOW; i++)
        readings[i] <= '0;
      sum           <= '0;
      magnitude_sum <= '0;
      clean_run     <= '0;
      sat_run       <= '0;
      if (clear)
        locked <= 1'b0;
    end else begin
      readings[0] <= phase;
      for (int i = 1; i < WINDOW; i++)
        readings[i] <= readings[i-1];
      sum           <= sum_next;
      magnitude_sum <= magnitude_sum_next;
      clean_run     <= clean_run_next;
      sat_run       <= sat_run_next;
      if (lost)
        locked <= 1'b0;
      else if (window_good)
        locked <= 1'b1;
    end
  end

endmodule
