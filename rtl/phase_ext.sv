// Wide-range phase from the divider state and counts of feedback edges.
module phase_ext (
  input  logic               clk_ref,
  input  logic               clk_div,
  input  logic               rst_n,
  input  logic               div_rst_n_div,   // the divider reset itself, not synchronised
  input  logic [4:0]         s,
  input  logic [3:0]         m,
  input  logic               restart,
  input  logic signed [7:0]  tdc_phase,
  output logic signed [11:0] count_error,     // DCO/2 periods, positive when feedback is late
  output logic signed [11:0] phase,           // fine LSBs
  output logic               wide,
  output logic               edge_zone        // TDC saturated inside counts 0 and 1, sign only
);

  localparam int COUNT_BITS    = 4;
  localparam int LEAD_MAX      = 127;
  localparam int PHASE_MAX     = 2047;
  localparam int COUNT_LSB     = 512;         // one DCO/2 period at 4 GHz in fine LSBs
  // clk_div comes from its own flop on s0's input, so it rises as the count
  // enters 10000 and falls with s0.
  localparam int RISE_POSITION = 0;

  // GRAY CODE

  function automatic logic [COUNT_BITS-1:0] to_binary(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] binary;
    binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [COUNT_BITS-1:0] next_gray(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] binary;
    binary = to_binary(gray) + 1'b1;
    return binary ^ (binary >> 1);
  endfunction

  // FEEDBACK EDGE COUNTERS

  // Both counters are cleared by the divider reset itself. clk_div first
  // rises on the counter's first clock, a DCO start delay after that reset
  // is released, so the asynchronous release needs no synchroniser. The
  // reset state 00000 decodes as the last position of cycle -1.
  logic [COUNT_BITS-1:0] rise_gray, fall_gray;

  always_ff @(posedge clk_div or negedge div_rst_n_div) begin
    if (!div_rst_n_div)
      rise_gray <= '0;
    else
      rise_gray <= next_gray(rise_gray);
  end

  always_ff @(negedge clk_div or negedge div_rst_n_div) begin
    if (!div_rst_n_div)
      fall_gray <= '0;
    else
      fall_gray <= next_gray(fall_gray);
  end

  // SAMPLES AT THE REFERENCE EDGE

  logic [4:0]            state;
  logic [COUNT_BITS-1:0] rise_sampled, fall_sampled;

  synchroniser #(.WIDTH(5)) state_sync (
    .clk(clk_ref), .rst_n(rst_n), .d(s), .q(state)
  );

  synchroniser #(.WIDTH(COUNT_BITS)) rise_sync (
    .clk(clk_ref), .rst_n(rst_n), .d(rise_gray), .q(rise_sampled)
  );

  synchroniser #(.WIDTH(COUNT_BITS)) fall_sync (
    .clk(clk_ref), .rst_n(rst_n), .d(fall_gray), .q(fall_sampled)
  );

  // The modulus and the restart are delayed to line up with the samples.
  // The restart takes two edges, because the samples on the edge that
  // releases the divider still hold the count from before its reset.
  logic [3:0] m_sampled, m_in_use, m_previous;
  logic       restart_released, restart_seen;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      m_sampled    <= 4'd6;
      m_in_use     <= 4'd6;
      m_previous       <= 4'd6;
      restart_released <= 1'b0;
      restart_seen     <= 1'b0;
    end else begin
      m_sampled        <= m;
      m_in_use         <= m_sampled;
      m_previous       <= m_in_use;
      restart_released <= restart;
      restart_seen     <= restart_released;
    end
  end

  // JOHNSON DECODE

  // The odd-M wrap changes two bits, and either half-changed pattern decodes
  // as the last count, never ahead of the true one. Other illegal patterns
  // take their count from s0 and the number of ones in the active bits.
  function automatic int position(input logic [4:0] bits, input int modulus);
    int length, ones;
    length = (modulus + 1) / 2;
    ones   = 0;
    for (int i = 0; i < 5; i++)
      if (i < length)
        ones += int'(bits[i]);
    if ((modulus % 2 == 1) && bits[0] && bits[length-1] && ones == 2)
      return modulus - 1;
    if (bits[0])
      return ones - 1;
    return (2 * length - 1 - ones < modulus) ? 2 * length - 1 - ones : modulus - 1;
  endfunction

  int modulus, sampled_position, fall_position, offset, wrap_distance, fall_distance;

  assign sampled_position = position(state, modulus);

  always_comb begin
    if (m_in_use < 4'd6)
      modulus = 6;
    else if (m_in_use > 4'd10)
      modulus = 10;
    else
      modulus = int'(m_in_use);

    fall_position = (modulus + 1) / 2;
    offset        = sampled_position - RISE_POSITION;
    if (offset < 0)
      offset += modulus;
  end

  // CYCLE COUNT

  // Take the counter whose own edge is furthest from the sampled position,
  // on a tie the one whose edge is still to come, because the counters lag
  // the state bits.
  logic                  use_rise;
  logic [COUNT_BITS-1:0] rises, falls, cycles, cycles_previous, advance;

  assign rises = to_binary(rise_sampled);
  assign falls = to_binary(fall_sampled);

  always_comb begin
    wrap_distance = (offset < modulus - 1 - offset) ? offset : modulus - 1 - offset;
    fall_distance = (offset < fall_position) ? fall_position - 1 - offset : offset - fall_position;
    use_rise      = (wrap_distance > fall_distance)
                 || (wrap_distance == fall_distance && offset >= fall_position);

    if (use_rise)
      cycles = rises - 1'b1;
    else
      cycles = falls - COUNT_BITS'(offset >= fall_position);

    advance = cycles - cycles_previous;
  end

  // REFERENCE CYCLES AHEAD OF FEEDBACK CYCLES

  logic signed [7:0] lead, lead_next;
  logic              anchored, anchored_now;
  int                lead_sum;

  always_comb begin
    lead_sum = int'(lead) + 1 - int'(advance);
    if (restart_seen)
      lead_next = -8'(signed'(cycles));
    else if (lead_sum > LEAD_MAX)
      lead_next = 8'(LEAD_MAX);
    else if (lead_sum < -LEAD_MAX)
      lead_next = -8'(LEAD_MAX);
    else
      lead_next = 8'(lead_sum);

    anchored_now = restart_seen || (anchored && m_in_use == m_previous);
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      cycles_previous <= '0;
      lead            <= '0;
      anchored        <= 1'b0;
    end else begin
      cycles_previous <= cycles;
      lead            <= lead_next;
      anchored        <= anchored_now;
    end
  end

  // COUNT ERROR

  // After a restart the error is k M - (cycles M + q); on a free-running
  // divider it is taken from the nearest feedback edge.
  int error_count;

  always_comb begin
    if (anchored_now)
      error_count = int'(lead_next) * modulus - offset;
    else if (2 * offset < modulus)
      error_count = -offset;
    else
      error_count = modulus - offset;
  end

  assign count_error = 12'(error_count);

  // PHASE FOR THE FILTER

  // Counts 0 and 1 both place the feedback edge within one DCO/2 period of
  // the reference. The TDC is used there while it is in range. Once it
  // saturates, the phase is taken as 96 LSB on the TDC's side, because its
  // 52 LSB alone left the loop crawling through that period.
  // Outside, each count is worth 512 LSB, centred on its half period.
  localparam int SAT_CODE   = 52;
  localparam int ZONE_VALUE = 96;

  int  wide_value;
  logic tdc_saturated;

  assign tdc_saturated = (tdc_phase == 8'(SAT_CODE)) || (tdc_phase == -8'(SAT_CODE));

  always_comb begin
    wide      = (error_count < 0) || (error_count > 1) || tdc_saturated;
    edge_zone = tdc_saturated && error_count >= 0 && error_count <= 1;
    if (error_count >= 0 && error_count <= 1)
      wide_value = (tdc_phase > 0) ? ZONE_VALUE : -ZONE_VALUE;
    else
      wide_value = (2 * error_count - 1) * (COUNT_LSB / 2);
    if (!wide)
      phase = 12'(tdc_phase);
    else if (wide_value > PHASE_MAX)
      phase = 12'(PHASE_MAX);
    else if (wide_value < -PHASE_MAX)
      phase = -12'(PHASE_MAX);
    else
      phase = 12'(wide_value);
  end

endmodule
