// Proportional-integral loop filter with delta-sigma dither and fine-bank encoding.
module loop_filter (
  input  logic               clk_ref,
  input  logic               rst_n,
  input  logic signed [11:0] phase,        // fine LSBs, sampled on the falling edge
  input  logic [7:0]         alpha,        // 6 fractional bits
  input  logic [7:0]         rho,          // 12 fractional bits
  input  logic               load,         // integrator and word take load_word
  input  logic [17:0]        load_word,
  input  logic               hold,         // integrator and word frozen, dither running
  input  logic               gear,         // acquisition gains, alpha x 1.5 and rho x 8
  input  logic               coast,        // integrator held, proportional path a fixed kick
  input  logic               zone_step,    // integrator steps a fixed amount by the phase's sign
  input  logic               integral_only, // proportional path off
  output logic [17:0]        integral,
  output logic [17:0]        word,         // 12 fractional bits
  output logic [5:0]         count,
  output logic [47:0]        fine
);

  localparam int FRAC  = 12;
  localparam int WIDTH = 32;
  localparam logic signed [WIDTH-1:0] WORD_MAX = WIDTH'(48 << FRAC);
  localparam logic signed [WIDTH-1:0] ZONE_STEP = WIDTH'(4 << FRAC);
  localparam logic signed [WIDTH-1:0] ZONE_KICK = WIDTH'(10 << FRAC);

  logic [3:0] dither;

  // CLAMP

  function automatic logic [17:0] limit(input logic signed [WIDTH-1:0] value);
    if (value < 0)
      return '0;
    else if (value > WORD_MAX)
      return 18'(WORD_MAX);
    else
      return 18'(value);
  endfunction

  // PROPORTIONAL AND INTEGRAL PATHS

  // The word takes the integral after this cycle's update, which makes the
  // filter alpha + rho / (1 - 1/z).
  logic signed [WIDTH-1:0] proportional, step, integral_sum, word_sum;
  logic [17:0]             integral_next, word_next, word_applied, load_limited;
  logic [17:0]             integral_zone, integral_update;
  logic [8:0]              alpha_used;
  logic [10:0]             rho_used;

  // Where the phase gives only its side, a kick of alpha times the assumed
  // phase moved the phase across the converter's range in one reading at
  // high loop gains, so the kick is a fixed 10 units.
  assign alpha_used    = gear ? 9'(alpha) + 9'(alpha >> 1) : 9'(alpha);
  assign rho_used      = gear ? {rho, 3'd0} : 11'(rho);
  assign proportional  = coast ? (phase < 0 ? -ZONE_KICK : ZONE_KICK) :
                         WIDTH'($signed({1'b0, alpha_used}) * phase) <<< (FRAC - 6);
  assign step          = WIDTH'($signed({1'b0, rho_used}) * phase);
  assign integral_sum  = $signed({14'd0, integral}) + step;
  assign integral_next = limit(integral_sum);

  // Where the phase gives only its sign, a proportional-size step on the
  // integrator overshoots by whole bands, so it walks by a fixed step.
  assign integral_zone   = limit($signed({14'd0, integral}) + (phase < 0 ? -ZONE_STEP : ZONE_STEP));
  assign integral_update = zone_step ? integral_zone : integral_next;
  assign word_sum        = $signed({14'd0, integral_update}) + (integral_only ? '0 : proportional);
  assign word_next     = limit(word_sum);
  assign load_limited  = limit(WIDTH'(load_word));

  always_comb begin
    if (load)
      word_applied = load_limited;
    else if (hold)
      word_applied = word;
    else
      word_applied = word_next;
  end

  // DELTA-SIGMA ON THE TOP FRACTIONAL BITS

  logic [4:0] dither_sum;
  logic [5:0] count_next;

  assign dither_sum = {1'b0, dither} + {1'b0, word_applied[FRAC-1 -: 4]};
  assign count_next = word_applied[17:FRAC] + 6'(dither_sum[4]);

  // THERMOMETER

  function automatic logic [47:0] thermometer(input logic [5:0] units);
    logic [47:0] bits;
    for (int i = 0; i < 48; i++)
      bits[i] = (6'(i) < units);
    return bits;
  endfunction

  // REGISTERS

  // Codes change on the rising edge that follows the falling-edge sample,
  // so the whole path from the phase register to here has half a cycle.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      integral <= '0;
      word     <= '0;
      dither   <= '0;
      count    <= '0;
      fine     <= '0;
    end else begin
      // The integrator clamps at the ends of the range and nothing else stops
      // it. During wide-phase acquisition the proportional term alone clamps
      // the word, so a freeze on the clamped word would stall the pull-in.
      if (load)
        integral <= load_limited;
      else if (!hold && (zone_step || !coast))
        integral <= integral_update;
      word   <= word_applied;
      dither <= dither_sum[3:0];
      count  <= count_next;
      fine   <= thermometer(count_next);
    end
  end

endmodule
