`timescale 1ps/1ps
// ngspice d_cosim top that presets pll_ctrl through its register port.
module pll_ctrl_cosim #(
  parameter int COARSE_PRESET = 64,
  parameter int FINE_PRESET   = 24 * 8,  // 6 integer, 3 fractional bits, as BAND holds it
  parameter int ALPHA         = 12,
  parameter int RHO           = 20,
  parameter int RATIO         = 8,       // divider modulus M
  parameter int TDA_GAIN      = 4'b0010
) (
  input  logic [31:0] in,                // clk_ref, clk_div, rst_n, freeze, qc[11:0], qf[10:0], s[4:0]
  output logic [23:0] fine_high,         // fine[47:24]
  output logic [23:0] fine_low,          // fine[23:0]
  output logic [24:0] status,            // coarse, m, g, cal, sat, phase
  output logic [9:0]  control            // bias_en, bias_byp, dco_en, div_rst_n, sel, lor, mux_rst_n, locked, cal_done, cal_fail
);

  // The Icarus shim keeps each port in one 32-bit word, so no port may be
  // wider than 32 bits and the fine bus is split in two. Ports map to the
  // d_cosim node lists in declaration order, most significant bit first.

  logic clk_ref, clk_div, rst_n, freeze;

  assign clk_ref = in[31];
  assign clk_div = in[30];
  assign rst_n   = in[29];
  assign freeze  = in[28];

  // REGISTER WRITER

  localparam int SELECT = RATIO - 6;
  localparam logic [3:0] CTRL_ADDR = 4'd0;
  localparam logic [3:0] BAND_ADDR = 4'(2 + SELECT);
  localparam logic [3:0] GAIN_ADDR = 4'(7 + SELECT);
  localparam logic [3:0] TRIM_ADDR = 4'd12;

  localparam logic [15:0] BAND_WORD = {7'(COARSE_PRESET), 9'(FINE_PRESET)};
  localparam logic [15:0] GAIN_WORD = {8'(ALPHA), 8'(RHO)};
  localparam logic [15:0] TRIM_WORD = 16'(TDA_GAIN);

  typedef enum logic [2:0] {WRITE_BAND, WRITE_GAIN, WRITE_TRIM, WRITE_CTRL, WRITTEN} step_t;

  logic [1:0]  writer_sync;
  step_t       step;
  logic        hold_written;
  logic [15:0] ctrl_word;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        we;

  // Released on the same edge as the core's own synchroniser, so the first
  // write lands on the first edge the registers take.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      writer_sync <= '0;
    else
      writer_sync <= {writer_sync[0], 1'b1};
  end

  // freeze becomes the hold bit of a CTRL write, which the filter sees from
  // the edge after the write, so a deck releases it one period earlier.
  assign ctrl_word = {8'd0, freeze, 1'b1, 2'b00, 3'(SELECT), 1'b1};  // hold, preset, ratio, enable

  always_comb begin
    we    = 1'b1;
    addr  = CTRL_ADDR;
    wdata = ctrl_word;
    case (step)
      WRITE_BAND: begin addr = BAND_ADDR; wdata = BAND_WORD; end
      WRITE_GAIN: begin addr = GAIN_ADDR; wdata = GAIN_WORD; end
      WRITE_TRIM: begin addr = TRIM_ADDR; wdata = TRIM_WORD; end
      WRITE_CTRL: ;
      default:    we = (freeze != hold_written);
    endcase
  end

  always_ff @(posedge clk_ref or negedge writer_sync[1]) begin
    if (!writer_sync[1]) begin
      step         <= WRITE_BAND;
      hold_written <= 1'b0;
    end else begin
      if (step != WRITTEN)
        step <= step_t'(step + 3'd1);
      if (step == WRITE_CTRL || step == WRITTEN)
        hold_written <= freeze;
    end
  end

  // CONTROL LOGIC

  logic [47:0] fine;
  logic [6:0]  coarse;
  logic [3:0]  m, g;
  logic        cal, bias_en, bias_byp, dco_en, div_rst_n, sel, lor, mux_rst_n;
  logic        locked, cal_done, cal_fail;
  logic [15:0] rdata;

  pll_ctrl core (
    .clk_ref  (clk_ref),
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .qc       (in[27:16]),
    .qf       (in[15:5]),
    .s        (in[4:0]),
    .addr     (addr),
    .wdata    (wdata),
    .we       (we),
    .rdata    (rdata),
    .coarse   (coarse),
    .fine     (fine),
    .m        (m),
    .g        (g),
    .cal      (cal),
    .bias_en  (bias_en),
    .bias_byp (bias_byp),
    .dco_en   (dco_en),
    .div_rst_n(div_rst_n),
    .sel      (sel),
    .lor      (lor),
    .mux_rst_n(mux_rst_n),
    .locked   (locked),
    .cal_done (cal_done),
    .cal_fail (cal_fail)
  );

  // OUTPUTS

  assign fine_high = fine[47:24];
  assign fine_low  = fine[23:0];
  assign status    = {coarse, m, g, cal, core.tdc_sat, core.tdc_phase};
  assign control   = {bias_en, bias_byp, dco_en, div_rst_n, sel, lor, mux_rst_n, locked, cal_done, cal_fail};

endmodule
