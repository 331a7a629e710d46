// Host register block: control, status, stored bands, gains and trim.
module regs (
  input  logic              clk_ref,
  input  logic              rst_n,
  input  logic [3:0]        addr,
  input  logic [15:0]       wdata,
  input  logic              we,
  output logic [15:0]       rdata,

  output logic              enable,
  output logic [2:0]        ratio,
  output logic              force_bypass,
  output logic              recalibrate,      // one cycle after the write
  output logic              preset,
  output logic              hold,
  output logic              ctrl_write,       // one cycle after any CTRL write

  output logic [4:0][6:0]   band_coarse,
  output logic [4:0][8:0]   band_word,        // 1/8 fine unit
  output logic [4:0][7:0]   alpha,            // 1/64
  output logic [4:0][7:0]   rho,              // 1/4096
  output logic [3:0]        g,

  input  logic              status_locked,
  input  logic              status_lor,
  input  logic              status_cal_done,
  input  logic              status_cal_fail,
  input  logic              status_on_bypass,
  input  logic [3:0]        status_state,
  input  logic [2:0]        status_ratio,
  input  logic signed [11:0] status_phase,

  input  logic [4:0]        band_load,
  input  logic [4:0][6:0]   band_coarse_in,
  input  logic [4:0][8:0]   band_word_in,
  input  logic [4:0]        gain_load,
  input  logic [4:0][7:0]   alpha_in,
  input  logic [4:0][7:0]   rho_in,
  input  logic              trim_load,
  input  logic [3:0]        g_in
);

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] STATUS = 4'd1;
  localparam logic [3:0] BAND   = 4'd2;
  localparam logic [3:0] GAIN   = 4'd7;
  localparam logic [3:0] TRIM   = 4'd12;
  localparam logic [3:0] PHASE  = 4'd13;

  // RESET VALUES

  localparam logic [6:0] COARSE_RESET = 7'd64;
  localparam logic [8:0] WORD_RESET   = 9'd192;   // 24 fine units
  localparam logic [3:0] G_RESET      = 4'b0010;

  // Nominal gains at N = 16 (alpha 12/64, rho 20/4096) scaled by 16/N and
  // rounded, for N = 12, 14, 16, 18, 20.
  function automatic logic [15:0] gain_reset(input int index);
    case (index)
      0:       return {8'd16, 8'd27};
      1:       return {8'd14, 8'd23};
      2:       return {8'd12, 8'd20};
      3:       return {8'd11, 8'd18};
      default: return {8'd10, 8'd16};
    endcase
  endfunction

  // WRITE DECODE

  logic write_ctrl, write_trim;
  logic [4:0] write_band, write_gain;

  assign write_ctrl = we && (addr == CTRL);
  assign write_trim = we && (addr == TRIM);

  always_comb begin
    for (int i = 0; i < 5; i++) begin
      write_band[i] = we && (addr == BAND + 4'(i));
      write_gain[i] = we && (addr == GAIN + 4'(i));
    end
  end

  // CONTROL

  // A ratio select above 4 leaves the ratio as it was; the rest of the
  // write still takes effect.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b0;
      ratio        <= '0;
      force_bypass <= 1'b0;
      recalibrate  <= 1'b0;
      preset       <= 1'b0;
      hold         <= 1'b0;
      ctrl_write   <= 1'b0;
    end else begin
      recalibrate <= write_ctrl && wdata[5];
      ctrl_write  <= write_ctrl;
      if (write_ctrl) begin
        enable       <= wdata[0];
        force_bypass <= wdata[4];
        preset       <= wdata[6];
        hold         <= wdata[7];
        if (wdata[3:1] <= 3'd4)
          ratio <= wdata[3:1];
      end
    end
  end

  // BANDS, GAINS AND TRIM

  // A host write wins over a load from the sequencer on the same edge.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 5; i++) begin
        band_coarse[i] <= COARSE_RESET;
        band_word[i]   <= WORD_RESET;
        {alpha[i], rho[i]} <= gain_reset(i);
      end
      g <= G_RESET;
    end else begin
      for (int i = 0; i < 5; i++) begin
        if (write_band[i]) begin
          band_coarse[i] <= wdata[15:9];
          band_word[i]   <= wdata[8:0];
        end else if (band_load[i]) begin
          band_coarse[i] <= band_coarse_in[i];
          band_word[i]   <= band_word_in[i];
        end

        if (write_gain[i]) begin
          alpha[i] <= wdata[15:8];
          rho[i]   <= wdata[7:0];
        end else if (gain_load[i]) begin
          alpha[i] <= alpha_in[i];
          rho[i]   <= rho_in[i];
        end
      end

      if (write_trim)
        g <= wdata[3:0];
      else if (trim_load)
        g <= g_in;
    end
  end

  // READ

  always_comb begin
    rdata = '0;
    case (addr)
      CTRL:     rdata = {8'd0, hold, preset, 1'b0, force_bypass, ratio, enable};
      STATUS:   rdata = {4'd0, status_ratio, status_state, status_on_bypass,
                         status_cal_fail, status_cal_done, status_lor, status_locked};
      4'd2, 4'd3, 4'd4, 4'd5, 4'd6:
                rdata = {band_coarse[addr - BAND], band_word[addr - BAND]};
      4'd7, 4'd8, 4'd9, 4'd10, 4'd11:
                rdata = {alpha[addr - GAIN], rho[addr - GAIN]};
      TRIM:     rdata = {12'd0, g};
      PHASE:    rdata = 16'(status_phase);
      default:  rdata = '0;
    endcase
  end

endmodule
