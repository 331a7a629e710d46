// Start-up, calibration, lock, relock and holdover sequencer on clk_ref.
module sequencer (
  input  logic               clk_ref,
  input  logic               rst_n,

  input  logic               enable,
  input  logic [2:0]         ratio,
  input  logic               force_bypass,
  input  logic               recalibrate,      // one cycle after the write
  input  logic               preset,
  input  logic               hold,
  input  logic [4:0][15:0]   band,
  input  logic [4:0][15:0]   gain,
  input  logic [3:0]         trim,

  input  logic signed [7:0]  tdc_phase,
  input  logic               tdc_sat,
  input  logic [3:0]         coarse_count,
  input  logic [3:0]         fine_count,
  input  logic signed [11:0] wide_phase,
  input  logic signed [11:0] count_error,
  input  logic               wide,
  input  logic               edge_zone,
  input  logic               locked,
  input  logic               lor,              // synchronised to clk_ref
  input  logic [17:0]        integral,
  input  logic [17:0]        word,

  output logic signed [11:0] filter_phase,
  output logic               filter_sat,
  output logic [7:0]         alpha,
  output logic [7:0]         rho,
  output logic               filter_load,
  output logic [17:0]        filter_load_word,
  output logic               filter_hold,
  output logic               integral_only,
  output logic               gear,             // acquisition gains in the filter
  output logic               coast,            // integrator held while the phase gives its sign only
  output logic               zone_step,        // integrator walks by the phase's sign
  output logic               lock_clear,
  output logic               lock_enable,      // readings are phase errors of the running loop
  output logic               restart,          // divider held in reset this cycle

  output logic               band_write,
  output logic [2:0]         band_index,
  output logic [15:0]        band_data,
  output logic               gain_write,
  output logic [2:0]         gain_index,
  output logic [15:0]        gain_data,
  output logic               trim_write,
  output logic [3:0]         trim_data,

  output logic [6:0]         coarse,
  output logic [3:0]         g,
  output logic [3:0]         m,
  output logic               cal,
  output logic               bias_en,
  output logic               bias_byp,
  output logic               dco_en,
  output logic               div_rst_n,
  output logic               sel,
  output logic               cal_done,
  output logic               cal_fail,
  output logic               settled,          // DCO holds settled codes for the selected ratio
  output logic [3:0]         state,
  output logic [2:0]         work
);

  // STATES

  localparam logic [3:0] IDLE     = 4'd0;
  localparam logic [3:0] BIAS     = 4'd1;
  localparam logic [3:0] SEARCH   = 4'd2;
  localparam logic [3:0] ACQUIRE  = 4'd3;
  localparam logic [3:0] TRIM     = 4'd4;
  localparam logic [3:0] RAMP     = 4'd5;
  localparam logic [3:0] HANDOVER = 4'd6;
  localparam logic [3:0] LOCKED   = 4'd7;
  localparam logic [3:0] RELOCK   = 4'd8;
  localparam logic [3:0] HOLDOVER = 4'd9;
  localparam logic [3:0] FAIL     = 4'd10;
  localparam logic [3:0] PRESET   = 4'd11;

  // CYCLE COUNTS AND CONSTANTS

  localparam int BIAS_CYCLES     = 84;
  localparam int ACQUIRE_LIMIT   = 96;
  localparam int RELOCK_LIMIT    = 125;
  localparam int CLAMP_LIMIT     = 16;
  localparam int END_CYCLES      = 8;
  localparam int ACQUIRE_END     = 2;                  // shorter run at an end while acquiring
  localparam logic [2:0] ZONE_WAIT = 3'd6;             // zone cycles on one side before the walk
  localparam int GEAR_CYCLES     = 48;
  localparam int STALL_CYCLES    = 4;
  localparam logic [5:0] JUMP_LIMIT = 6'd40;           // jump cycles after the first two
  localparam logic [1:0] JUMP_BANDS = 2'd3;            // bands of a restart's first jump
  localparam int TRIM_SETTLE     = 4;
  localparam int TRIM_LAST       = TRIM_SETTLE + 5;    // last cycle of one tap position
  localparam int RAMP_HALF       = 6;                  // cycles at each word of the ramp
  localparam int RAMP_READ       = 2 * RAMP_HALF + 1;
  localparam int RAMP_DIVIDE     = RAMP_READ + 1;      // cycle in which the divider starts
  localparam int RAMP_DONE       = RAMP_DIVIDE + 10;
  localparam int RETURN_CYCLES   = 16;
  localparam int LEARN_CYCLES    = 24;
  localparam int HANDOVER_CYCLES = 4;
  localparam int CHECK_CYCLES    = 10;
  localparam int CHECK_NORM      = CHECK_CYCLES * (CHECK_CYCLES + 1) * (CHECK_CYCLES + 2) / 6;

  localparam logic [17:0] UNIT       = 18'd4096;
  localparam logic [17:0] MID_WORD   = 18'd24 << 12;
  localparam logic [17:0] SEARCH_WORD = 18'd16 << 12;
  localparam logic [17:0] TOP_WORD   = 18'd48 << 12;
  localparam logic [17:0] LOW_EDGE   = 18'd4 << 12;
  localparam logic [17:0] HIGH_EDGE  = 18'd44 << 12;
  localparam logic [17:0] AIM_LOW    = 18'd8 << 12;     // estimates are folded into 8..40 units
  localparam logic [17:0] AIM_HIGH   = 18'd40 << 12;
  localparam logic signed [21:0] BAND_WORD = 22'sd31 <<< 12;   // pair step taken for the estimate
  localparam logic [8:0]  NOMINAL_STEP = 9'd264;       // 33 units in eighths, fine range / 1.44
  localparam logic [5:0]  RAMP_STEP  = 6'd32;          // 2 units in sixteenths
  localparam logic signed [19:0] DRIFT_LIMIT = 20'sd2 <<< 12;   // drift in lock passed on to the other ratios

  // alpha K = 0.17535 and rho K = 0.0045487 give 11.5 MHz with zeta 1.3
  // (tb/loop_gains.py). Each half of the ramp is fitted by least squares over
  // its 7 readings, and the weighted sum S is 28 times the slope difference
  // in LSB a cycle. With dw the applied word difference in sixteenths,
  // K = 4 S / 7 dw and the codes are 112 (alpha K) dw / S and
  // 7168 (rho K) dw / S, scaled here by 256.
  localparam logic [13:0] ALPHA_FACTOR = 14'd5028;
  localparam logic [13:0] RHO_FACTOR   = 14'd8347;

  // HELPERS

  // Fine units in 1/4096 from the trial point to a code and word
  function automatic logic signed [23:0] move_from(input logic [6:0] trial, input logic [6:0] code,
                                                   input logic [17:0] fine_word);
    return 24'(signed'({1'b0, code}) - signed'({1'b0, trial})) * 24'(BAND_WORD) +
           24'(signed'({1'b0, fine_word})) - 24'(signed'({1'b0, SEARCH_WORD}));
  endfunction

  function automatic logic [2:0] ratio_order(input logic [2:0] pass, input logic [2:0] selected);
    if (pass == 3'd4)
      return selected;
    else if (3'd4 - pass > selected)
      return 3'd4 - pass;
    else
      return 3'd3 - pass;
  endfunction

  function automatic logic [3:0] modulus(input logic [2:0] index);
    return 4'd6 + {1'b0, index};
  endfunction

  function automatic logic [3:0] gain_word(input logic [2:0] code);
    return {1'b0, code};                // binary legs, gain code 6 + code
  endfunction

  // The last window sets the frequency estimate, so it is longer at the
  // low ratios, where one count is the most fine units.
  function automatic int estimate_cycles(input logic [3:0] modulus_value);
    case (modulus_value)
      4'd6:    return 20;
      4'd7:    return 16;
      default: return 12;
    endcase
  endfunction

  function automatic logic [4:0] search_window(input logic [2:0] bit_index, input logic [3:0] modulus_value);
    case (bit_index)
      3'd3:    return 5'd3;
      3'd2:    return 5'd3;
      3'd1:    return 5'd4;
      3'd0:    return 5'(estimate_cycles(modulus_value));
      default: return 5'd2;
    endcase
  endfunction

  // Fine units a LSB of phase change a cycle, in 1/4096 unit, from a
  // nominal loop gain of 1.9 LSB a unit a cycle at N = 16, scaled by N.
  function automatic logic [11:0] capture_gain(input logic [3:0] modulus_value);
    case (modulus_value)
      4'd6:    return 12'd2874;
      4'd7:    return 12'd2464;
      4'd9:    return 12'd1916;
      4'd10:   return 12'd1725;
      default: return 12'd2156;
    endcase
  endfunction

  // Fine units a step of the slope sum, in 1/4096 unit. One count in W
  // cycles is 1/(W M) of the frequency, taken with the typical fine unit
  // (1.69 MHz at 4 GHz), which scales with the square of the frequency. The
  // sum S of (2j - W) times reading j gives 6 S / ((W + 1)(W + 2)) counts
  // over the window.
  function automatic logic [11:0] estimate_gain(input logic [3:0] modulus_value);
    case (modulus_value)
      4'd6:    return 12'd1402;
      4'd7:    return 12'd1943;
      4'd9:    return 12'd2635;
      4'd10:   return 12'd2135;
      default: return 12'd3335;
    endcase
  endfunction

  // Least-squares weights of the ramp readings, the middle one shared by
  // both halves.
  function automatic logic signed [3:0] ramp_weight(input logic [7:0] cycle);
    logic signed [8:0] weight;
    weight = '0;
    if (cycle <= 8'(RAMP_HALF + 1))
      weight = 9'sd1 + 9'(RAMP_HALF / 2) - signed'({1'b0, cycle});
    if (cycle >= 8'(RAMP_HALF + 1))
      weight = weight + signed'({1'b0, cycle}) - 9'sd1 - 9'(RAMP_HALF + RAMP_HALF / 2);
    return 4'(weight);
  endfunction

  function automatic logic [9:0] reciprocal(input logic [3:0] modulus_value);
    case (modulus_value)
      4'd6:    return 10'd683;
      4'd7:    return 10'd585;
      4'd9:    return 10'd455;
      4'd10:   return 10'd410;
      default: return 10'd512;
    endcase
  endfunction

  // REGISTERS

  logic [7:0]       timer;
  logic [6:0]       ratio_timer;             // cycles since the ratio came into work, to its lock
  logic [5:0]       gear_timer;
  logic signed [11:0] window_start;          // count error at the start of a search window
  logic signed [19:0] slope_partial;         // weighted count errors of the last window so far
  logic [6:0]       trial_coarse;            // code of the last window, at SEARCH_WORD
  logic signed [23:0] trial_estimate;        // estimated move from the trial point at unit scale
  logic [9:0]       unit_scale;              // learned fine unit over the typical one, 8 fractional bits
  logic [23:0]      scale_rest, scale_divisor;
  logic [9:0]       scale_quotient;
  logic             scale_usable;
  logic             scale_known;             // unit_scale taken from a settled ratio
  logic             checking;                // second window, at the first estimate
  logic signed [19:0] first_total;           // slope sum of the window at the trial point
  logic signed [23:0] first_move;            // codes of the check window less the trial point
  logic signed [11:0] stall_error;
  logic [1:0]       stall_timer;
  logic             reanchor;                // restart of the divider alone, integrator kept
  logic [17:0]      acquire_word;            // integrator at the start of the acquisition
  logic             jumped;                  // coarse code off its band after a restart
  logic             word_jumped;             // the word a band up instead, at the top code
  logic [6:0]       jump_base;               // the band the jump returns to
  logic [1:0]       jump_bands;              // bands between the jump's code and jump_base
  logic             jump_down;               // the jump's code lies below jump_base
  logic             jump_skipped;            // a wide jump's last cycle passed the whole range
  logic [5:0]       jump_count;
  logic [1:0]       jump_age;                // cycles since the jump ended, to 3
  logic             mirror;                  // as many bands below, undoing the last jump cycle
  logic [17:0]      jump_word, mirror_word;  // the word a band up and down, at the top code
  logic             jump_more, overshot;
  logic signed [7:0] stop_phase;             // reading that stopped the jump
  logic             stop_valid;              // stop_phase was in range
  logic             stop_mirrored;           // the jump ended with its mirror
  logic             stop_late;               // a late mirror followed the stop
  logic             stop_down;               // the stop's last cycle ran a band below
  logic             landing_retried;         // the jump was tried again after its landing
  logic [1:0]       jump_start_bands;
  logic [6:0]       next_coarse;             // the jump's next step, taken in ACQUIRE and RELOCK
  logic             jump_continues, next_mirror, next_down, next_skipped;
  logic [1:0]       next_bands;
  logic [6:0]       coarse_held;             // the band without a restart's jump
  logic [2:0]       zone_cycles;
  logic             zone_late;
  logic [2:0]       pass;
  logic             single;                  // one-ratio search after a failed relock
  logic             trim_pending;
  logic [2:0]       bit_index;
  logic [4:0]       valid;
  logic [4:0][8:0]  step_up, step_down;      // code pair steps in eighths of a unit
  logic             sel_state;
  logic [3:0]       m_next;
  logic             relock_new;
  logic             from_preset;
  logic signed [7:0] phase_previous;         // TDC reading of the edge before
  logic             sat_previous, sat_before;
  logic signed [19:0] word_previous;         // word behind the last phase change, on the present band

  logic [2:0]       end_count;
  logic             end_high;
  logic [4:0]       clamp_count;

  logic [7:0]       learn_timer;
  logic             learn_up;
  logic [17:0]      learn_start;

  logic             shift_active;
  logic [2:0]       shift_index;
  logic             shift_up;
  logic [8:0]       shift_amount;            // eighths of a unit on the working ratio
  logic signed [19:0] drift_anchor;          // integrator at the last shift of the other ratios
  logic signed [19:0] drift;
  logic [8:0]         drift_amount;

  logic [3:0]       trim_n;
  logic [19:0][3:0] trim_one, trim_zero;    // last unpaired reading of each tap pair at each code, 0 for none
  logic [4:0][6:0]  trim_sum;
  logic [4:0][2:0]  trim_valid;

  logic [17:0]      ramp_base, ramp_plus, ramp_minus;
  logic [5:0]       ramp_delta;
  logic [1:0]       ramp_tries;
  logic             ramp_saturated;
  logic signed [12:0] ramp_sum;
  logic [27:0]      alpha_rest, rho_rest, divisor;
  logic [8:0]       alpha_quotient, rho_quotient;
  logic [3:0]       divide_bit;

  // MEASURED GAINS AND THE WORKING RATIO

  logic [15:0] gain_work;

  assign gain_work = gain[work];
  assign alpha     = gain_work[15:8];
  assign rho       = gain_work[7:0];

  // PHASE FOR THE FILTER

  logic              use_wide;
  logic signed [7:0] target;
  logic signed [11:0] tdc_extended;

  assign tdc_extended = {{4{tdc_phase[7]}}, tdc_phase};
  assign filter_phase = use_wide ? wide_phase : tdc_extended - {{4{target[7]}}, target};
  assign filter_sat   = tdc_sat | (use_wide & wide);
  assign use_wide     = (state == ACQUIRE) || (state == RELOCK && timer >= 8'd4);
  assign target       = (state == TRIM) ? 8'(signed'({4'd0, trim_n}) - 8'sd6) <<< 3 : 8'sd0;

  assign lock_enable = state == ACQUIRE || state == HANDOVER || state == LOCKED ||
                       state == RELOCK || state == PRESET;

  // COARSE TRACKING

  // The integrator, not the word, is watched, so the proportional path's
  // noise does not reset the count near an end.
  logic tracking, near_low, near_high, track_up, track_down, clamped_slip;
  logic [2:0] end_limit;

  assign end_limit = (state == ACQUIRE) ? 3'(ACQUIRE_END - 1) : 3'(END_CYCLES - 1);

  // While acquiring, an integrator at an end says little when the phase
  // points the other way, because the estimate can leave it there on the
  // right band. A step then goes only where the phase asks.
  logic against_phase;

  assign against_phase = state == ACQUIRE && (near_high ? filter_phase < 0 : filter_phase > 0);
  logic [17:0] step_up_word, step_down_word;

  assign near_low       = integral < LOW_EDGE;
  assign near_high      = integral > HIGH_EDGE;
  assign tracking       = (state == ACQUIRE && timer > 8'd1 && !jumped && !word_jumped) ||
                          (state == RELOCK && timer >= 8'd4 && !jumped) ||
                          ((state == LOCKED || state == HANDOVER) && !hold);
  assign track_up       = tracking && near_high && end_high && end_count == end_limit &&
                          coarse != 7'd127 && !against_phase;
  assign track_down     = tracking && near_low && !end_high && end_count == end_limit &&
                          coarse != 7'd0 && !against_phase;
  assign step_up_word   = {step_up[work], 9'd0};
  assign step_down_word = {step_down[work], 9'd0};
  assign clamped_slip   = (integral == TOP_WORD && filter_phase > 0 && coarse == 7'd127) ||
                          (integral == '0 && filter_phase < 0 && coarse == 7'd0);

  // FREQUENCY CAPTURE

  // Two TDC readings in range with known codes between them give the
  // frequency error of the word. The integrator takes that word plus the
  // error over a nominal gain, because the wide phase alone pulls in too
  // slowly. One pair is used after each saturated stretch, so the
  // proportional path is not lost to repeated loads.
  logic               capture, stop_capture;
  logic signed [8:0]  phase_change, stop_change;
  logic signed [16:0] late_change;
  logic signed [21:0] stop_band;
  logic signed [21:0] capture_sum, capture_band;
  logic [17:0]        capture_word;
  logic [6:0]         capture_coarse;

  // The pair must not span a jump cycle. The edge that ends a jump (or its
  // mirror) reads the last jumped cycle, so that reading and the next one
  // are the first pair without one, taken while jump_age is 1. It counts
  // even when the reading before it was in range, because a jump ends on
  // the first reading inside the converter's range.
  //
  // A word far off moves the phase out of range before that pair, so the
  // reading that stopped the jump and the first one after it (jump_age 0)
  // are used first. Across a mirror they span the last jump cycle and its
  // mirror, whose band steps cancel to their mismatch, and half the
  // difference is one cycle's drift. After a one-band stop without a mirror
  // they span one cycle on the jump's band, a pair step from the band.
  // After a late mirror they span three cycles whose band steps cancel.
  assign late_change  = (17'(tdc_phase) - 17'(stop_phase)) * 17'sd85;      // 85 / 256, a third
  assign stop_change  = stop_late     ? 9'(late_change >>> 8) :
                        stop_mirrored ? (9'(tdc_phase) - 9'(stop_phase)) >>> 1 :
                                        9'(tdc_phase) - 9'(stop_phase);
  assign stop_capture = state == ACQUIRE && timer >= 8'd3 && !jumped && !word_jumped && jump_age == 2'd0 &&
                        stop_valid && !tdc_sat;
  assign stop_band    = (!stop_capture || stop_mirrored || stop_late) ? 22'sd0 :
                        stop_down ? -BAND_WORD : BAND_WORD;
  assign phase_change = stop_capture ? stop_change : 9'(tdc_phase) - 9'(phase_previous);
  assign capture      = stop_capture || (state == ACQUIRE && timer >= 8'd3 && !tdc_sat && !sat_previous &&
                                         jump_age >= 2'd1 && (sat_before || jump_age == 2'd1));
  assign capture_sum  = 22'(word_previous) + stop_band +
                        22'(phase_change) * 22'(signed'({1'b0, capture_gain(modulus(work))}));

  // A result outside 4..44 units moves the coarse code at once.
  always_comb begin
    capture_band   = capture_sum;
    capture_coarse = coarse;
    if (capture_sum > 22'(signed'({1'b0, HIGH_EDGE})) && coarse != 7'd127) begin
      capture_band   = capture_sum - BAND_WORD;
      capture_coarse = coarse + 7'd1;
    end else if (capture_sum < 22'(signed'({1'b0, LOW_EDGE})) && coarse != 7'd0) begin
      capture_band   = capture_sum + BAND_WORD;
      capture_coarse = coarse - 7'd1;
    end
    if (capture_band < 0)
      capture_word = '0;
    else if (capture_band > 22'(signed'({1'b0, TOP_WORD})))
      capture_word = TOP_WORD;
    else
      capture_word = 18'(capture_band);
  end

  // FREQUENCY ESTIMATE

  // The last search window can leave the band two off. Its count error
  // slope gives the frequency error at the trial code, which sets the
  // integrator for the acquisition and, outside 8..40 units, the coarse code.
  // The last window's slope is fitted by least squares over all its
  // readings, because the end points alone leave up to one count, which is
  // 16 to 43 units at N = 12. Its scale is the fine unit that the earlier
  // ratios have shown (unit_scale), since the corners spread it by 1.6
  // either way.
  logic               search_slow;
  logic [6:0]         search_decided;
  logic signed [12:0] window_change;
  logic signed [5:0]  slope_weight;
  logic signed [19:0] slope_total;
  logic signed [23:0] estimate_move, estimate_scaled;
  logic signed [21:0] estimate_sum;
  logic [17:0]        estimate_word;
  logic [6:0]         estimate_coarse;

  logic [4:0] window_length;

  assign window_length  = checking ? 5'(CHECK_CYCLES) : search_window(bit_index, modulus(work));
  assign window_change  = (timer == 8'd2) ? 13'sd0 : 13'(count_error) - 13'(window_start);
  assign slope_weight   = 6'(2 * (timer - 8'd2)) - 6'(window_length);
  assign slope_total    = slope_partial + 20'(slope_weight) * 20'(window_change);
  assign search_slow    = (bit_index == 3'd0) ? slope_total >= 0 : count_error >= window_start;
  assign search_decided = search_slow ? coarse : coarse & ~(7'd1 << bit_index);
  assign estimate_move  = 24'(slope_total) * 24'(signed'({1'b0, estimate_gain(modulus(work))}));
  assign estimate_scaled = 24'((36'(estimate_move) * 36'(signed'({1'b0, unit_scale}))) >>> 8);

  // Until a ratio has settled, a long first move is checked by a second,
  // shorter window at its codes, and the line through both slopes gives
  // the move. The slope sums are weighed by their windows' lengths,
  // W (W + 1)(W + 2) / 6, which is 220 for the check. The move is the first
  // one times T / (T - t), which lies between 1/3 and 3 where it is used,
  // so a quotient of eight bits, six after the point, is enough.
  logic signed [33:0] secant_top, secant_bottom;
  logic [33:0]        secant_top_size, secant_bottom_size;
  logic [7:0]         secant_ratio;
  logic signed [23:0] secant_move;
  logic               secant_valid, check_wanted;

  function automatic logic [10:0] window_norm(input logic [3:0] modulus_value);
    case (modulus_value)
      4'd6:    return 11'd1540;
      4'd7:    return 11'd816;
      default: return 11'd364;
    endcase
  endfunction

  // window_norm over CHECK_NORM, 6 fractional bits
  function automatic logic [8:0] check_scale(input logic [3:0] modulus_value);
    case (modulus_value)
      4'd6:    return 9'd448;
      4'd7:    return 9'd237;
      default: return 9'd106;
    endcase
  endfunction

  function automatic logic [7:0] quotient(input logic [33:0] top, input logic [33:0] bottom);
    logic [41:0] rest;
    quotient = '0;
    rest     = {top, 8'd0} >> 2;
    for (int i = 7; i >= 0; i--)
      if (rest >= (42'(bottom) << i)) begin
        rest        = rest - (42'(bottom) << i);
        quotient[i] = 1'b1;
      end
  endfunction

  assign secant_top         = 34'(first_total) * 34'(CHECK_NORM);
  assign secant_bottom      = secant_top - 34'(slope_total) * 34'(signed'({1'b0, window_norm(modulus(work))}));
  assign secant_top_size    = (secant_top < 0) ? 34'(-secant_top) : 34'(secant_top);
  assign secant_bottom_size = (secant_bottom < 0) ? 34'(-secant_bottom) : 34'(secant_bottom);
  assign secant_valid       = (secant_top > 0) == (secant_bottom > 0) && secant_bottom != 0 &&
                              secant_bottom_size * 34'd3 >= secant_top_size;
  assign secant_ratio       = quotient(secant_top_size, secant_bottom_size);
  assign secant_move        = secant_valid ? 24'((32'(first_move) * 32'(signed'({1'b0, secant_ratio}))) >>> 6) :
                              24'(first_move) + 24'((36'(estimate_scaled) * 36'(signed'({1'b0, check_scale(modulus(work))}))) >>> 6);
  assign check_wanted       = !checking && !scale_known &&
                              (estimate_scaled > 24'sd40 <<< 12 || estimate_scaled < -(24'sd40 <<< 12));

  always_comb begin
    if (checking) begin
      estimate_sum    = 22'(signed'({1'b0, SEARCH_WORD})) + 22'(secant_move);
      estimate_coarse = trial_coarse;
    end else begin
      estimate_sum    = 22'(signed'({1'b0, SEARCH_WORD})) + (search_slow ? 22'sd0 : BAND_WORD) +
                        22'(estimate_scaled);
      estimate_coarse = search_decided;
    end
    for (int step = 0; step < 6; step++) begin
      if (estimate_sum > 22'(signed'({1'b0, AIM_HIGH})) && estimate_coarse != 7'd127) begin
        estimate_sum    = estimate_sum - BAND_WORD;
        estimate_coarse = estimate_coarse + 7'd1;
      end else if (estimate_sum < 22'(signed'({1'b0, AIM_LOW})) && estimate_coarse != 7'd0) begin
        estimate_sum    = estimate_sum + BAND_WORD;
        estimate_coarse = estimate_coarse - 7'd1;
      end
    end
    if (estimate_sum < 0)
      estimate_word = '0;
    else if (estimate_sum > 22'(signed'({1'b0, TOP_WORD})))
      estimate_word = TOP_WORD;
    else
      estimate_word = 18'(estimate_sum);
  end

  // FILTER CONTROL

  logic [15:0] band_selected;
  logic [6:0]  coarse_selected;
  logic [17:0] band_word_selected;

  assign band_selected      = band[ratio];
  assign coarse_selected    = band_selected[15:9];
  assign band_word_selected = {band_selected[8:0], 9'd0};

  always_comb begin
    filter_load      = 1'b0;
    filter_load_word = MID_WORD;
    filter_hold      = 1'b0;
    integral_only    = 1'b0;
    case (state)
      IDLE: begin
        filter_load      = 1'b1;
        filter_load_word = (enable && preset) ? band_word_selected : '0;
      end
      BIAS:
        filter_load = 1'b1;
      SEARCH: begin
        filter_load      = 1'b1;
        filter_load_word = checking ? acquire_word : SEARCH_WORD;
      end
      ACQUIRE: begin
        // The phase read on timer 1 and 2 still comes from before the
        // restart, so the filter waits for the first fresh reading.
        filter_load      = (timer == 8'd0 && !reanchor) || (word_jumped && timer == 8'd2 && (mirror || !jump_more));
        filter_load_word = (word_jumped && timer == 8'd2 && !mirror && !jump_more && overshot) ?
                           mirror_word : acquire_word;
        if (timer == 8'd0 && !reanchor && coarse == 7'd127)
          filter_load_word = jump_word;
        filter_hold      = (timer <= 8'd2) && (reanchor || timer != 8'd0);
        if (capture) begin
          filter_load      = 1'b1;
          filter_load_word = capture_word;
        end
      end
      TRIM:
        filter_hold = (timer >= 8'(TRIM_SETTLE + 1) && timer <= 8'(TRIM_LAST));
      RAMP: begin
        integral_only = 1'b1;
        if (timer < 8'(RAMP_READ)) begin
          filter_load = 1'b1;
          if (timer < 8'(RAMP_HALF))
            filter_load_word = ramp_base + {4'd0, ramp_delta, 8'd0};
          else if (timer < 8'(2 * RAMP_HALF))
            filter_load_word = (ramp_base > {4'd0, ramp_delta, 8'd0}) ?
                               ramp_base - {4'd0, ramp_delta, 8'd0} : '0;
          else
            filter_load_word = ramp_base;
        end
      end
      RELOCK:
        if (timer == 8'd3 && relock_new) begin
          filter_load      = 1'b1;
          filter_load_word = band_word_selected;
        end else if (!relock_new)
          // The readings up to timer 5 still count from before the restart.
          filter_hold = timer <= 8'd5;
      LOCKED, HANDOVER, PRESET:
        filter_hold = hold;
      default:
        filter_hold = 1'b1;
    endcase

    // A tracking step moves the coarse code and the integrator on the same
    // edge, so the DCO sees one combined change.
    if (track_up) begin
      filter_load      = 1'b1;
      filter_load_word = (integral > step_up_word) ? integral - step_up_word : '0;
    end else if (track_down) begin
      filter_load      = 1'b1;
      filter_load_word = integral + step_down_word;
    end
  end

  // TRIM CHOICE

  logic [2:0] trim_best;
  logic       trim_found;

  always_comb begin
    logic [7:0] error_best, error_this;
    logic [2:0] count_best;
    trim_best  = 3'd2;
    trim_found = 1'b0;
    error_best = '0;
    count_best = 3'd1;
    for (int code = 0; code < 5; code++) begin
      error_this = (trim_sum[code] > {trim_valid[code], 3'd0}) ?
                   8'(trim_sum[code]) - {2'd0, trim_valid[code], 3'd0} :
                   {2'd0, trim_valid[code], 3'd0} - 8'(trim_sum[code]);
      if (trim_valid[code] != 3'd0 &&
          (!trim_found || 11'(error_this) * 11'(count_best) < 11'(error_best) * 11'(trim_valid[code]))) begin
        trim_found = 1'b1;
        trim_best  = 3'(code);
        error_best = error_this;
        count_best = trim_valid[code];
      end
    end
  end

  // BAND SHIFT FOR THE OTHER RATIOS

  // Each tracking step moves every other settled band by the same fraction
  // of its frequency, so a later write of N starts inside its fine range.
  logic signed [12:0] shifted;
  logic [6:0]         shifted_coarse;
  logic [8:0]         shifted_word;
  logic               shifted_up, shifted_down;
  logic [15:0]        band_other;
  logic [6:0]         other_coarse;
  logic [8:0]         other_word;

  assign band_other   = band[shift_index];
  assign other_coarse = band_other[15:9];
  assign other_word   = band_other[8:0];

  // The fine unit in hertz grows with the square of the frequency, so the
  // same fraction is the working count of fine units scaled by N of the
  // working ratio over N of the other.
  logic [22:0] shift_scaled;

  assign shift_scaled = (23'(shift_amount) * 23'(modulus(work)) *
                         23'(reciprocal(modulus(shift_index)))) >> 12;

  assign drift        = 20'(integral) - drift_anchor;
  assign drift_amount = (drift > 0) ? 9'(drift >>> 9) : 9'((-drift) >>> 9);

  always_comb begin
    shifted        = 13'({4'd0, other_word}) +
                     (shift_up ? 13'(shift_scaled) : -13'(shift_scaled));
    shifted_up     = shifted > 13'sd352 && other_coarse != 7'd127;
    shifted_down   = shifted < 13'sd32 && other_coarse != 7'd0;
    shifted_coarse = other_coarse;
    if (shifted_up) begin
      shifted        = shifted - 13'(step_up[shift_index]);
      shifted_coarse = other_coarse + 7'd1;
    end else if (shifted_down) begin
      shifted        = shifted + 13'(step_down[shift_index]);
      shifted_coarse = other_coarse - 7'd1;
    end
    if (shifted < 0)
      shifted_word = '0;
    else if (shifted > 13'sd384)
      shifted_word = 9'd384;
    else
      shifted_word = 9'(shifted);
  end

  // SEQUENCE

  logic relock_wanted;

  assign relock_wanted = ratio != work &&
                         (state == LOCKED || state == HANDOVER || (state == RELOCK && timer >= 8'd4));

  // TRIM AND RAMP ARITHMETIC

  logic [2:0]         trim_code;
  logic signed [12:0] slope_sum;
  logic [9:0]         difference;

  assign trim_code  = 3'(timer - 8'(TRIM_SETTLE + 1));

  // A cal reading's own coarse code tells which residue it took, odd codes
  // one stage and even codes zero, so a reading counts even when the loop
  // has not yet settled at the pass's target. Readings at the fine line's
  // floor are dropped, and so are zero-stage readings at its top, because
  // they may be clipped.
  logic       cal_usable, cal_one_stage;
  logic [1:0] cal_pair;
  logic [4:0] trim_slot;
  logic [3:0] trim_partner, pair_one, pair_zero;
  logic       pair_kept;

  assign cal_usable    = coarse_count >= 4'd3 && coarse_count <= 4'd10 &&
                         fine_count != 4'd0 && (fine_count < 4'd11 || cal_one_stage);
  assign cal_one_stage = coarse_count[0];
  assign cal_pair      = 2'((coarse_count - 4'd3) >> 1);
  assign trim_slot     = {trim_code, 2'd0} + {3'd0, cal_pair};

  // A one-stage reading at the top gives only a lower bound, top minus zero.
  // It is kept while that bound lies above 8, so the code counts as reading
  // high rather than going unread.
  assign trim_partner  = cal_one_stage ? trim_zero[trim_slot] : trim_one[trim_slot];
  assign pair_one      = cal_one_stage ? fine_count : trim_one[trim_slot];
  assign pair_zero     = cal_one_stage ? trim_zero[trim_slot] : fine_count;
  assign pair_kept     = pair_one != 4'd11 || pair_zero < 4'd3;

  // UNIT SCALE FROM THE SETTLED CODES

  // The move from the trial point to the settled codes over the move the
  // estimate gave at unit scale is the fine unit over the typical one. A
  // short estimate says little about it, so it is used only from 32 units.
  logic signed [23:0] settled_move;
  logic [23:0]        settled_size, estimate_size;

  assign settled_move  = move_from(trial_coarse, coarse, ramp_base);
  assign settled_size  = (settled_move < 0) ? 24'(-settled_move) : 24'(settled_move);
  assign estimate_size = (trial_estimate < 0) ? 24'(-trial_estimate) : 24'(trial_estimate);
  assign scale_usable  = (settled_move < 0) == (trial_estimate < 0) && settled_move != 0 &&
                         estimate_size >= 24'(32 << 12);

  assign slope_sum  = ramp_sum + 13'(ramp_weight(timer)) * 13'(tdc_phase);
  assign difference = 10'((ramp_plus - ramp_minus) >> 8);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= '0;
      ratio_timer    <= '0;
      gear_timer     <= '0;
      window_start   <= '0;
      slope_partial  <= '0;
      trial_coarse   <= '0;
      trial_estimate <= '0;
      unit_scale     <= 10'd256;
      scale_known    <= 1'b0;
      checking       <= 1'b0;
      first_total    <= '0;
      first_move     <= '0;
      scale_rest     <= '0;
      scale_divisor  <= '0;
      scale_quotient <= '0;
      stall_error    <= '0;
      stall_timer    <= '0;
      reanchor       <= 1'b0;
      acquire_word   <= MID_WORD;
      jumped         <= 1'b0;
      word_jumped    <= 1'b0;
      jump_base      <= '0;
      jump_bands     <= '0;
      jump_down      <= 1'b0;
      jump_skipped   <= 1'b0;
      jump_count     <= '0;
      jump_age       <= 2'd3;
      stop_phase     <= '0;
      stop_valid     <= 1'b0;
      stop_mirrored  <= 1'b0;
      stop_late      <= 1'b0;
      stop_down      <= 1'b0;
      landing_retried <= 1'b0;
      mirror         <= 1'b0;
      zone_cycles    <= '0;
      zone_late      <= 1'b0;
      pass           <= '0;
      work           <= '0;
      single         <= 1'b0;
      trim_pending   <= 1'b0;
      bit_index      <= '0;
      valid          <= '0;
      step_up        <= {5{NOMINAL_STEP}};
      step_down      <= {5{NOMINAL_STEP}};
      sel_state      <= 1'b0;
      m_next         <= '0;
      relock_new     <= 1'b0;
      from_preset    <= 1'b0;
      phase_previous <= '0;
      sat_previous   <= 1'b1;
      sat_before     <= 1'b1;
      word_previous  <= '0;
      end_count      <= '0;
      end_high       <= 1'b0;
      clamp_count    <= '0;
      learn_timer    <= '0;
      learn_up       <= 1'b0;
      learn_start    <= '0;
      shift_active   <= 1'b0;
      drift_anchor   <= '0;
      shift_index    <= '0;
      shift_up       <= 1'b0;
      shift_amount   <= '0;
      trim_n         <= '0;
      trim_one       <= '0;
      trim_zero      <= '0;
      trim_sum       <= '0;
      trim_valid     <= '0;
      ramp_base      <= '0;
      ramp_plus      <= '0;
      ramp_minus     <= '0;
      ramp_delta     <= RAMP_STEP;
      ramp_tries     <= '0;
      ramp_saturated <= 1'b0;
      ramp_sum       <= '0;
      alpha_rest     <= '0;
      rho_rest       <= '0;
      divisor        <= '0;
      alpha_quotient <= '0;
      rho_quotient   <= '0;
      divide_bit     <= '0;
      coarse         <= '0;
      g              <= '0;
      cal            <= 1'b0;
      bias_en        <= 1'b0;
      bias_byp       <= 1'b0;
      dco_en         <= 1'b0;
      div_rst_n      <= 1'b0;
      sel            <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      settled        <= 1'b0;
      lock_clear     <= 1'b0;
      band_write     <= 1'b0;
      band_index     <= '0;
      band_data      <= '0;
      gain_write     <= 1'b0;
      gain_index     <= '0;
      gain_data      <= '0;
      trim_write     <= 1'b0;
      trim_data      <= '0;
    end else begin
      timer      <= timer + 8'd1;
      lock_clear <= 1'b0;

      phase_previous <= tdc_phase;
      sat_previous   <= tdc_sat;
      sat_before     <= sat_previous;

      zone_late <= tdc_phase > 0;
      if (jumped || word_jumped)
        jump_age <= '0;
      else if (jump_age != 2'd3)
        jump_age <= jump_age + 2'd1;
      if (!(use_wide && edge_zone) || (tdc_phase > 0) != zone_late)
        zone_cycles <= '0;
      else if (zone_cycles != ZONE_WAIT)
        zone_cycles <= zone_cycles + 3'd1;

      // A tracking step shifts the word to the new band, so that a capture
      // straddling the step adds its error to the right base.
      if (track_up)
        word_previous <= 20'(signed'({2'b0, word})) - 20'(signed'({2'b0, step_up_word}));
      else if (track_down)
        word_previous <= 20'(signed'({2'b0, word})) + 20'(signed'({2'b0, step_down_word}));
      else if (capture)
        word_previous <= 20'(signed'({2'b0, word})) +
                         ((capture_coarse > coarse) ? -20'(BAND_WORD) : (capture_coarse < coarse) ? 20'(BAND_WORD) : 20'sd0);
      else
        word_previous <= 20'(signed'({2'b0, word}));

      if (state != SEARCH)
        checking <= 1'b0;

      if (state == SEARCH || state == ACQUIRE)
        ratio_timer <= ratio_timer + 7'(ratio_timer != 7'd127);
      else
        ratio_timer <= '0;

      if (gear_timer != '0)
        gear_timer <= gear_timer - 6'd1;
      band_write <= 1'b0;
      gain_write <= 1'b0;
      trim_write <= 1'b0;

      // TRACKING COUNTERS

      if (tracking && (near_low || near_high) && near_high == end_high && end_count != end_limit)
        end_count <= end_count + 3'd1;
      else if (tracking && (near_low || near_high) && near_high != end_high) begin
        end_count <= '0;
        end_high  <= near_high;
      end else if (!(tracking && (near_low || near_high)) || track_up || track_down)
        end_count <= '0;

      if ((state == ACQUIRE || state == RELOCK) && clamped_slip)
        clamp_count <= clamp_count + 5'd1;
      else
        clamp_count <= '0;

      // Each step swaps in the pair just crossed and re-learns it from the
      // settled integrator some cycles later.
      if (track_up) begin
        coarse          <= coarse + 7'd1;
        step_down[work] <= step_up[work];
        step_up[work]   <= NOMINAL_STEP;
        learn_timer     <= 8'(LEARN_CYCLES);
        learn_up        <= 1'b1;
        learn_start     <= integral;
      end else if (track_down) begin
        coarse          <= coarse - 7'd1;
        step_up[work]   <= step_down[work];
        step_down[work] <= NOMINAL_STEP;
        learn_timer     <= 8'(LEARN_CYCLES);
        learn_up        <= 1'b0;
        learn_start     <= integral;
      end else if (capture && capture_coarse != coarse) begin
        coarse <= capture_coarse;
      end else if (learn_timer == 8'd1 && tracking) begin
        learn_timer <= '0;
        if (learn_up && learn_start > integral + (18'd8 << 12) && learn_start < integral + TOP_WORD)
          step_down[work] <= 9'((learn_start - integral) >> 9);
        else if (!learn_up && integral > learn_start + (18'd8 << 12) && integral < learn_start + TOP_WORD)
          step_up[work] <= 9'((integral - learn_start) >> 9);
      end else if (learn_timer != 8'd0)
        learn_timer <= tracking ? learn_timer - 8'd1 : '0;

      // DRIFT SHIFT

      // In lock the other ratios follow the integrator in steps of
      // DRIFT_LIMIT, because a tracking step alone leaves them behind by up
      // to a whole fine range. The anchor follows the integrator's jump at a
      // tracking step, and that step is not passed on, because the drift
      // that led to it has been passed on already.
      if (state != LOCKED || hold)
        drift_anchor <= 20'(integral);
      else if (track_up)
        drift_anchor <= drift_anchor - 20'({step_up[work], 9'd0});
      else if (track_down)
        drift_anchor <= drift_anchor + 20'({step_down[work], 9'd0});

      if ((track_up || track_down) && (state == HANDOVER || state == RELOCK)) begin
        shift_active <= 1'b1;
        shift_index  <= '0;
        shift_up     <= track_up;
        shift_amount <= track_up ? step_up[work] : step_down[work];
      end else if (state == LOCKED && !hold && !track_up && !track_down && !shift_active &&
                   (drift >= DRIFT_LIMIT || drift <= -DRIFT_LIMIT)) begin
        shift_active <= 1'b1;
        shift_index  <= '0;
        shift_up     <= drift > 0;
        shift_amount <= drift_amount;
        drift_anchor <= (drift > 0) ? drift_anchor + 20'({drift_amount, 9'd0}) :
                                      drift_anchor - 20'({drift_amount, 9'd0});
      end else if (shift_active) begin
        if (shift_index != work && valid[shift_index]) begin
          band_write <= 1'b1;
          band_index <= shift_index;
          band_data  <= {shifted_coarse, shifted_word};
          if (shifted_up) begin
            step_down[shift_index] <= step_up[shift_index];
            step_up[shift_index]   <= NOMINAL_STEP;
          end else if (shifted_down) begin
            step_up[shift_index]   <= step_down[shift_index];
            step_down[shift_index] <= NOMINAL_STEP;
          end
        end
        shift_index  <= shift_index + 3'd1;
        shift_active <= shift_index != 3'd4;
      end

      sel <= sel_state && !force_bypass;

      case (state)

        // IDLE AND PRESET

        IDLE: begin
          timer     <= '0;
          coarse    <= '0;
          g         <= '0;
          cal       <= 1'b0;
          bias_en   <= 1'b0;
          bias_byp  <= 1'b0;
          dco_en    <= 1'b0;
          div_rst_n <= 1'b0;
          sel_state <= 1'b0;
          sel       <= 1'b0;
          settled   <= 1'b0;
          m_next    <= (enable && !preset) ? modulus(ratio_order(3'd0, ratio)) :
                       enable ? modulus(ratio) : 4'd0;
          if (enable && preset) begin
            state      <= PRESET;
            work       <= ratio;
            coarse     <= coarse_selected;
            g          <= trim;
            bias_en    <= 1'b1;
            dco_en     <= 1'b1;
            div_rst_n  <= 1'b1;
            sel_state  <= 1'b1;
            sel        <= !force_bypass;
            settled    <= 1'b1;
            lock_clear <= 1'b1;
          end else if (enable) begin
            state    <= BIAS;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            valid    <= '0;
            single   <= 1'b0;
            pass     <= '0;
            work     <= ratio_order(3'd0, ratio);
            coarse   <= 7'd64;
            g        <= trim;
            bias_en  <= 1'b1;
            bias_byp <= 1'b1;
            dco_en   <= 1'b1;
            div_rst_n <= 1'b1;
          end
        end

        PRESET: begin
          g <= trim;
          if (ratio != work) begin
            state     <= IDLE;
            dco_en    <= 1'b0;
            div_rst_n <= 1'b0;
          end
        end

        // BIAS STEP

        BIAS:
          if (timer == 8'(BIAS_CYCLES - 1)) begin
            state        <= SEARCH;
            timer        <= '0;
            trim_pending <= !single;
            bit_index    <= 3'd6;
            coarse       <= 7'd64;
            dco_en       <= 1'b0;
            div_rst_n    <= 1'b0;
            m_next       <= modulus(work);
          end

        // BAND SEARCH

        // The ring and divider restart once, together on the edge after
        // timer 0, and then run through every bit. A window's count error is read two
        // edges after its samples (timer 2 and window + 2). Taking the
        // difference cancels the divider's start delay, which a single
        // reading would add to every decision as a bias towards fast.
        SEARCH: begin
          if (timer == 8'd0) begin
            dco_en    <= 1'b1;
            div_rst_n <= 1'b1;
          end
          if (timer == 8'd2)
            window_start <= count_error;
          if (bit_index == 3'd0 && timer >= 8'd2)
            slope_partial <= slope_total;
          else
            slope_partial <= '0;
          if (timer == 8'(window_length) + 8'd2) begin
            timer <= 8'd1;
            if (bit_index == 3'd0 && check_wanted) begin
              checking       <= 1'b1;
              trial_coarse   <= coarse;
              trial_estimate <= estimate_move;
              first_total    <= slope_total;
              first_move     <= move_from(coarse, estimate_coarse, estimate_word);
              coarse         <= estimate_coarse;
              acquire_word   <= estimate_word;
            end else if (bit_index == 3'd0) begin
              state          <= ACQUIRE;
              timer          <= '0;
              checking       <= 1'b0;
              if (!checking) begin
                trial_coarse   <= coarse;
                trial_estimate <= estimate_move;
              end
              coarse         <= estimate_coarse;
              acquire_word <= estimate_word;
              lock_clear   <= 1'b1;
              reanchor     <= 1'b0;
              dco_en       <= 1'b0;
              div_rst_n    <= 1'b0;
            end else begin
              bit_index <= bit_index - 3'd1;
              coarse    <= search_decided | (7'd1 << (bit_index - 3'd1));
            end
          end
        end

        // ACQUISITION

        // Once the count error stops moving while it is still wide, the
        // frequency is found and only whole divider cycles of phase are
        // left. The ring and divider restart then, because the fine range
        // would take about 12 cycles to unwind each one. Every restart stops
        // the ring with the divider and lets both go on one reference edge,
        // so the first feedback edge comes a fixed delay later whatever the
        // ring's phase was.
        //
        // That delay, 0.4 to 0.56 ns, lies outside the converter's range and
        // is taken out by a jump (JUMP AFTER A RESTART). At code 127 the
        // jump is the word a band up.
        ACQUIRE:
          if (timer == 8'd0) begin
            dco_en      <= 1'b1;
            div_rst_n   <= 1'b1;
            gear_timer  <= 6'(GEAR_CYCLES);
            stall_timer <= '0;
            jump_count   <= '0;
            jump_down    <= 1'b0;
            jump_skipped <= 1'b0;
            mirror       <= 1'b0;
            stop_valid   <= 1'b0;
            stop_late    <= 1'b0;
            landing_retried <= 1'b0;
            if (coarse != 7'd127) begin
              jump_base   <= coarse;
              jump_bands  <= jump_start_bands;
              coarse      <= coarse + 7'(jump_start_bands);
              jumped      <= 1'b1;
              word_jumped <= 1'b0;
            end else begin
              jumped      <= 1'b0;
              word_jumped <= !reanchor;
            end
          end else if (jumped && timer == 8'd2) begin
            if (jump_continues)
              timer <= 8'd2;
            if (!mirror) begin
              stop_phase    <= tdc_phase;
              stop_valid    <= (next_mirror || (!jump_continues && jump_bands == 2'd1)) && !tdc_sat;
              stop_mirrored <= next_mirror;
              stop_late     <= 1'b0;
              stop_down     <= jump_down;
            end
            coarse       <= next_coarse;
            jumped       <= jump_continues;
            mirror       <= next_mirror;
            jump_bands   <= next_bands;
            jump_down    <= next_down;
            jump_skipped <= next_skipped;
            jump_count   <= jump_count + 6'(jump_more);
          end else if (word_jumped && timer == 8'd2) begin
            if (mirror) begin
              word_jumped <= 1'b0;
              mirror      <= 1'b0;
            end else if (jump_more) begin
              timer      <= 8'd2;
              jump_count <= jump_count + 6'd1;
            end else if (overshot) begin
              timer  <= 8'd2;
              mirror <= 1'b1;
            end else
              word_jumped <= 1'b0;
          end else if (!jumped && !word_jumped && jump_age == 2'd0 && timer >= 8'd3 && tdc_sat && stop_valid &&
                       !landing_retried && coarse != 7'd0 && coarse != 7'd127) begin
            timer           <= 8'd2;
            landing_retried <= 1'b1;
            jumped          <= 1'b1;
            jump_base       <= coarse;
            jump_bands      <= 2'd1;
            jump_skipped    <= 1'b0;
            if (!stop_mirrored) begin
              mirror    <= 1'b1;
              stop_late <= 1'b1;
              coarse    <= stop_down ? coarse + 7'd1 : coarse - 7'd1;
            end else begin
              mirror    <= 1'b0;
              jump_down <= tdc_phase < 0;
              coarse    <= (tdc_phase < 0) ? coarse - 7'd1 : coarse + 7'd1;
            end
          end else if (clamp_count == 5'(CLAMP_LIMIT - 1) || ratio_timer >= 7'(ACQUIRE_LIMIT - 1)) begin
            state     <= FAIL;
            cal_fail  <= 1'b1;
            sel_state <= 1'b0;
          end else if (locked && timer >= 8'd2) begin
            timer <= '0;
            if (trim_pending) begin
              state  <= TRIM;
              trim_n <= 4'd3;
              trim_one   <= '0;
              trim_zero  <= '0;
              trim_sum   <= '0;
              trim_valid <= '0;
            end else begin
              state          <= RAMP;
              ramp_base      <= integral;
              ramp_delta     <= RAMP_STEP;
              ramp_tries     <= '0;
              ramp_saturated <= 1'b0;
            end
          end else if (timer >= 8'd3) begin
            stall_timer <= stall_timer + 2'd1;
            if (stall_timer == 2'(STALL_CYCLES - 1)) begin
              stall_error <= count_error;
              if ((count_error > 12'sd1 || count_error < 12'sd0) && count_error == stall_error &&
                  !track_up && !track_down) begin
                timer     <= '0;
                reanchor  <= 1'b1;
                dco_en    <= 1'b0;
                div_rst_n <= 1'b0;
              end
            end
          end

        // GAIN TRIM

        // The converter takes cal and g on the edge that sets them, so the
        // codes set on timer 4 to 8 are read one edge later, with the filter
        // held.
        TRIM: begin
          if (timer >= 8'(TRIM_SETTLE) && timer < 8'(TRIM_SETTLE + 5)) begin
            cal <= 1'b1;
            g   <= gain_word(3'(timer - 8'(TRIM_SETTLE)));
          end else begin
            cal <= 1'b0;
            g   <= trim;
          end
          if (timer >= 8'(TRIM_SETTLE + 1) && timer <= 8'(TRIM_LAST)) begin
            if (cal_usable) begin
              if (trim_partner != 4'd0 && trim_valid[trim_code] != 3'd7) begin
                if (pair_kept) begin
                  trim_sum[trim_code]   <= trim_sum[trim_code] + 7'(pair_one) - 7'(pair_zero);
                  trim_valid[trim_code] <= trim_valid[trim_code] + 3'd1;
                end
                if (cal_one_stage)
                  trim_zero[trim_slot] <= '0;
                else
                  trim_one[trim_slot]  <= '0;
              end else if (cal_one_stage)
                trim_one[trim_slot]  <= fine_count;
              else
                trim_zero[trim_slot] <= fine_count;
            end
          end
          if (timer == 8'(TRIM_LAST)) begin
            timer <= '0;
            if (trim_n == 4'd10) begin
              trim_n       <= '0;
              trim_pending <= 1'b0;
              state        <= ACQUIRE;
              timer        <= 8'd1;
              gear_timer   <= 6'(GEAR_CYCLES);
              lock_clear   <= 1'b1;
            end else
              trim_n <= trim_n + 4'd1;
          end
          if (timer == 8'(TRIM_LAST) && trim_n == 4'd10 && trim_found) begin
            trim_write <= 1'b1;
            trim_data  <= gain_word(trim_best);
            g          <= gain_word(trim_best);
          end
        end

        // GAIN RAMP

        // The word is loaded with base + D on timer 0 to 5, base - D on 6 to
        // 11 and base on 12. The phase read on timer 1 to 13 (the reading of
        // the edge before) gives the two slopes.
        RAMP: begin
          if (timer == 8'd1) begin
            scale_rest     <= (settled_size >> 8) << 8;
            scale_divisor  <= estimate_size >> 8;
            scale_quotient <= '0;
          end else if (timer >= 8'd2 && timer <= 8'd11) begin
            if (scale_rest >= scale_divisor << (11 - timer)) begin
              scale_rest <= scale_rest - (scale_divisor << (11 - timer));
              scale_quotient[11 - timer] <= 1'b1;
            end
          end else if (timer == 8'd12 && scale_usable &&
                       scale_quotient >= 10'd128 && scale_quotient <= 10'd512) begin
            unit_scale  <= scale_quotient;
            scale_known <= 1'b1;
          end
          if (timer == 8'd1)
            ramp_plus <= word;
          if (timer == 8'(RAMP_HALF + 1))
            ramp_minus <= word;
          if (timer >= 8'd2 && timer <= 8'(RAMP_READ) && tdc_sat)
            ramp_saturated <= 1'b1;
          if (timer == 8'd0)
            ramp_sum <= '0;
          else if (timer < 8'(RAMP_READ))
            ramp_sum <= ramp_sum + 13'(ramp_weight(timer)) * 13'(tdc_phase);
          if (timer == 8'(RAMP_READ)) begin
            if (ramp_saturated || tdc_sat || slope_sum <= 0 || difference == '0) begin
              timer          <= '0;
              ramp_saturated <= 1'b0;
              ramp_tries     <= ramp_tries + 2'd1;
              ramp_delta     <= ramp_delta >> 1;
              if (ramp_tries == 2'd2) begin
                alpha_quotient <= 9'(alpha);
                rho_quotient   <= 9'(rho);
                timer          <= 8'(RAMP_DONE);
              end
            end else begin
              divisor    <= 28'(unsigned'(slope_sum)) << 8;
              alpha_rest <= 28'(ALPHA_FACTOR) * 28'(difference) + (28'(unsigned'(slope_sum)) << 7);
              rho_rest   <= 28'(RHO_FACTOR) * 28'(difference) + (28'(unsigned'(slope_sum)) << 7);
              alpha_quotient <= '0;
              rho_quotient   <= '0;
              divide_bit <= 4'd9;
            end
          end
          if (timer >= 8'(RAMP_DIVIDE) && timer < 8'(RAMP_DONE)) begin
            if (divide_bit == 4'd9) begin
              if (alpha_rest >= divisor << 9) begin
                alpha_quotient <= 9'd511;
                alpha_rest     <= '0;
              end
              if (rho_rest >= divisor << 9) begin
                rho_quotient <= 9'd511;
                rho_rest     <= '0;
              end
            end else begin
              if (alpha_rest >= divisor << divide_bit) begin
                alpha_rest <= alpha_rest - (divisor << divide_bit);
                alpha_quotient[divide_bit] <= 1'b1;
              end
              if (rho_rest >= divisor << divide_bit) begin
                rho_rest <= rho_rest - (divisor << divide_bit);
                rho_quotient[divide_bit] <= 1'b1;
              end
            end
            divide_bit <= divide_bit - 4'd1;
          end
          if (timer == 8'(RAMP_DONE)) begin
            gain_write <= 1'b1;
            gain_index <= work;
            gain_data  <= {(alpha_quotient > 9'd255) ? 8'd255 : (alpha_quotient == '0) ? 8'd1 : alpha_quotient[7:0],
                           (rho_quotient > 9'd255) ? 8'd255 : (rho_quotient == '0) ? 8'd1 : rho_quotient[7:0]};
            band_write <= 1'b1;
            band_index <= work;
            band_data  <= {coarse, ramp_base[17:9]};
            valid[work] <= 1'b1;
            step_up[work]   <= NOMINAL_STEP;
            step_down[work] <= NOMINAL_STEP;
            timer <= '0;
            if (single || pass == 3'd4)
              state <= HANDOVER;
            else begin
              state     <= SEARCH;
              pass      <= pass + 3'd1;
              work      <= ratio_order(pass + 3'd1, ratio);
              m_next    <= modulus(ratio_order(pass + 3'd1, ratio));
              bit_index <= 3'd6;
              coarse    <= 7'd64;
              dco_en    <= 1'b0;
              div_rst_n <= 1'b0;
            end
          end
        end

        // HAND-OVER AND LOCK

        HANDOVER: begin
          bias_byp <= 1'b0;
          cal_done <= 1'b1;
          settled  <= 1'b1;
          single   <= 1'b0;
          if (timer == 8'(HANDOVER_CYCLES - 1)) begin
            state     <= LOCKED;
            sel_state <= 1'b1;
            sel       <= !force_bypass;
          end
        end

        LOCKED: ;

        // WRITE OF N AND RELOCK

        // The output goes to bypass and two cycles pass for the mux. M is
        // launched on the falling edge after timer 2, and the stored codes
        // follow on the next rising edge. A relock after holdover restarts
        // the ring and divider instead, and below code 127 jumps as the
        // acquisition does (JUMP AFTER A RESTART), deciding from timer 5.
        RELOCK: begin
          if (timer == 8'd2) begin
            if (relock_new)
              m_next <= modulus(ratio);
            else begin
              dco_en    <= 1'b0;
              div_rst_n <= 1'b0;
            end
          end
          if (timer == 8'd3) begin
            dco_en     <= 1'b1;
            div_rst_n  <= 1'b1;
            gear_timer <= 6'(GEAR_CYCLES);
            jump_count   <= '0;
            jump_down    <= 1'b0;
            jump_skipped <= 1'b0;
            mirror       <= 1'b0;
            if (!relock_new && coarse != 7'd127) begin
              jump_base  <= coarse;
              jump_bands <= jump_start_bands;
              coarse     <= coarse + 7'(jump_start_bands);
              jumped     <= 1'b1;
            end
            if (relock_new) begin
              work   <= ratio;
              coarse <= coarse_selected;
              if (!valid[ratio]) begin
                state     <= SEARCH;
                single    <= 1'b1;
                settled   <= 1'b0;
                bias_byp  <= 1'b1;
                timer     <= '0;
                bit_index <= 3'd6;
                coarse    <= 7'd64;
                dco_en    <= 1'b0;
                div_rst_n <= 1'b0;
              end
            end
          end
          if (jumped && timer == 8'd5) begin
            if (jump_continues)
              timer <= 8'd5;
            coarse       <= next_coarse;
            jumped       <= jump_continues;
            mirror       <= next_mirror;
            jump_bands   <= next_bands;
            jump_down    <= next_down;
            jump_skipped <= next_skipped;
            jump_count   <= jump_count + 6'(jump_more);
          end
          if (timer >= 8'd4 && locked && !jumped) begin
            state <= HANDOVER;
            timer <= '0;
          end else if (timer == 8'(RELOCK_LIMIT + 3)) begin
            state     <= SEARCH;
            single    <= 1'b1;
            settled   <= 1'b0;
            bias_byp  <= 1'b1;
            timer     <= '0;
            bit_index <= 3'd6;
            coarse    <= 7'd64;
            dco_en    <= 1'b0;
            div_rst_n <= 1'b0;
          end
        end

        // LOSS OF REFERENCE

        HOLDOVER:
          if (lor)
            timer <= '0;
          else if (timer == 8'(RETURN_CYCLES - 1)) begin
            timer <= '0;
            if (from_preset) begin
              state      <= PRESET;
              lock_clear <= 1'b1;
            end else if (settled) begin
              state      <= RELOCK;
              relock_new <= ratio != work;
              sel_state  <= 1'b0;
              sel        <= 1'b0;
              lock_clear <= 1'b1;
            end else begin
              state     <= BIAS;
              valid     <= '0;
              pass      <= '0;
              single    <= 1'b0;
              work      <= ratio_order(3'd0, ratio);
              sel_state <= 1'b0;
              sel       <= 1'b0;
              coarse    <= 7'd64;
              bias_byp  <= 1'b1;
              dco_en    <= 1'b1;
              div_rst_n <= 1'b1;
            end
          end

        FAIL: begin
          cal_fail  <= 1'b1;
          sel_state <= 1'b0;
          sel       <= 1'b0;
        end

        default:
          state <= IDLE;

      endcase

      // EXITS THAT OVERRIDE EVERY STATE

      if (relock_wanted && !lor) begin
        state      <= RELOCK;
        timer      <= '0;
        relock_new <= 1'b1;
        sel_state  <= 1'b0;
        sel        <= 1'b0;
        lock_clear <= 1'b1;
        band_write <= 1'b1;
        band_index <= work;
        band_data  <= {coarse_held, integral[17:9]};
        shift_active <= 1'b0;
        coarse     <= coarse_held;
        jumped     <= 1'b0;
        mirror     <= 1'b0;
      end

      if (lor && state != IDLE && state != FAIL && state != HOLDOVER) begin
        state       <= HOLDOVER;
        timer       <= '0;
        from_preset <= state == PRESET;
        cal         <= 1'b0;
        g           <= trim;
        coarse      <= coarse_held;
        jumped      <= 1'b0;
        word_jumped <= 1'b0;
        mirror      <= 1'b0;
        if (state != LOCKED && state != HANDOVER && state != RELOCK && state != PRESET)
          settled <= 1'b0;
        // A holdover must keep the oscillator and divider running, so a
        // relock caught in its restart lets both go at once.
        if (state == RELOCK) begin
          dco_en    <= 1'b1;
          div_rst_n <= 1'b1;
        end
      end

      if (enable && recalibrate && state != IDLE) begin
        state      <= BIAS;
        timer      <= '0;
        valid      <= '0;
        pass       <= '0;
        single     <= 1'b0;
        work       <= ratio_order(3'd0, ratio);
        m_next     <= modulus(ratio_order(3'd0, ratio));
        cal        <= 1'b0;
        jumped     <= 1'b0;
        word_jumped <= 1'b0;
        mirror     <= 1'b0;
        cal_done   <= 1'b0;
        cal_fail   <= 1'b0;
        settled    <= 1'b0;
        sel_state  <= 1'b0;
        sel        <= 1'b0;
        lock_clear <= 1'b1;
        coarse     <= 7'd64;
        g          <= trim;
        bias_en    <= 1'b1;
        bias_byp   <= 1'b1;
        dco_en     <= 1'b1;
        div_rst_n  <= 1'b1;
      end

      if (!enable && state != IDLE) begin
        state      <= IDLE;
        timer      <= '0;
        lock_clear <= 1'b1;
        sel_state  <= 1'b0;
        sel        <= 1'b0;
        settled    <= 1'b0;
        cal        <= 1'b0;
        jumped     <= 1'b0;
        word_jumped <= 1'b0;
        mirror     <= 1'b0;
      end
    end
  end

  assign restart = !div_rst_n;

  // At the top code the jump is the word a band up, clamped at the fine
  // bank's top, and its mirror the same move down.
  assign jump_word   = (acquire_word > TOP_WORD - 18'(BAND_WORD)) ? TOP_WORD : acquire_word + 18'(BAND_WORD);
  assign mirror_word = (acquire_word > jump_word - acquire_word) ? acquire_word - (jump_word - acquire_word) : '0;
  assign coarse_held = jumped ? jump_base : coarse;

  // JUMP AFTER A RESTART

  // A restart leaves the first feedback edge 0.4 to 0.56 ns late, several
  // times the converter's range, and the jump runs JUMP_BANDS bands up
  // until the converter no longer reads saturated late. Three bands are
  // used because one band moves the phase as little as 24 ps a cycle (fast,
  // N = 12), which would take 23 of the ratio's 96 cycles.
  //
  // The jump's reading is one cycle old, so when the jump stops the phase
  // has already moved one jump cycle past that reading. One cycle as many
  // bands below the band (the mirror) undoes that cycle, and the loop
  // starts from the reading that stopped the jump. A wide jump can pass the
  // whole range in one cycle. Its mirror then leaves the phase early, and a
  // one-band jump down takes it in from there. A one-band jump is mirrored
  // only when its last reading lies past the middle, because only then has
  // its last cycle certainly taken the phase out of range.
  //
  // In ACQUIRE a jump whose first reading after it is still saturated is
  // tried once more. After a one-band stop without a mirror, the stale cycle
  // carried the phase out, and one cycle a band the other way (a late
  // mirror) brings it back. After a mirror, the word's drift carried it
  // out, and a one-band jump takes it in from that side. Either way the
  // stop reading stays the capture's first reading.
  logic far_side, mirror_room, approach_room;
  logic [6:0] mirror_coarse, approach_coarse;

  assign jump_start_bands = (coarse > 7'd127 - 7'(JUMP_BANDS)) ? 2'(7'd127 - coarse) : JUMP_BANDS;
  assign far_side         = tdc_sat && (jump_down ? tdc_phase < 0 : tdc_phase > 0);
  assign jump_more        = far_side && jump_count != JUMP_LIMIT;
  assign overshot         = jump_down ? tdc_phase > 0 : tdc_phase < 0;
  assign mirror_room      = jump_down ? jump_base <= 7'd127 - 7'(jump_bands) : jump_base >= 7'(jump_bands);
  assign mirror_coarse    = jump_down ? jump_base + 7'(jump_bands) : jump_base - 7'(jump_bands);
  assign approach_room    = jump_down ? jump_base != 7'd127 : jump_base != 7'd0;
  assign approach_coarse  = jump_down ? jump_base + 7'd1 : jump_base - 7'd1;

  always_comb begin
    next_coarse    = coarse;
    jump_continues = 1'b1;
    next_mirror    = 1'b0;
    next_bands     = jump_bands;
    next_down      = jump_down;
    next_skipped   = 1'b0;
    if (mirror) begin
      if (jump_skipped && approach_room) begin
        next_coarse = approach_coarse;
        next_bands  = 2'd1;
        next_down   = !jump_down;
      end else begin
        next_coarse    = jump_base;
        jump_continues = 1'b0;
      end
    end else if (jump_more) begin
      next_coarse = coarse;
    end else if ((jump_bands > 2'd1 || overshot) && mirror_room) begin
      next_coarse  = mirror_coarse;
      next_mirror  = 1'b1;
      next_skipped = jump_bands > 2'd1 && tdc_sat && !far_side;
    end else begin
      next_coarse    = jump_base;
      jump_continues = 1'b0;
    end
  end

  assign gear = gear_timer != '0;

  // Inside counts 0 and 1 with the TDC saturated the phase is known only to
  // one side. The proportional kick alone moves the phase for the first
  // cycles, because the restart leaves it there even at the right frequency.
  // After that the integrator walks by the sign.
  assign coast     = use_wide && edge_zone;
  assign zone_step = coast && zone_cycles == ZONE_WAIT;

  // MODULUS ON THE FALLING EDGE

  // M is launched half a cycle after the rising edge that decides it, clear
  // of the divider's reload, and the codes that go with it follow on the
  // next rising edge.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      m <= '0;
    else if (state == IDLE)
      m <= enable ? (preset ? modulus(ratio) : modulus(ratio_order(3'd0, ratio))) : 4'd0;
    else
      m <= m_next;
  end

endmodule
