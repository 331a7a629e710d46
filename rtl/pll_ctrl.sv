// Control logic of the PLL: converter decode, loop filter, sequencer and registers.
module pll_ctrl (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [11:0] qc,
  input  logic [10:0] qf,
  input  logic [4:0]  s,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic [6:0]  coarse,
  output logic [47:0] fine,
  output logic [3:0]  m,
  output logic [3:0]  g,
  output logic        cal,
  output logic        bias_en,
  output logic        bias_byp,
  output logic        dco_en,
  output logic        div_rst_n,
  output logic        sel,
  output logic        lor,
  output logic        mux_rst_n,
  output logic        locked,
  output logic        cal_done,
  output logic        cal_fail
);

  // RESET SYNCHRONISERS

  // Both assert with rst_n and release on their own clock. The clk_div one
  // releases only once the divider runs, which is when it is needed.
  logic reset_n, reset_div_n;

  synchroniser #(.WIDTH(1)) reset_ref_sync (
    .clk  (clk_ref),
    .rst_n(rst_n),
    .d    (1'b1),
    .q    (reset_n)
  );

  synchroniser #(.WIDTH(1)) reset_div_sync (
    .clk  (clk_div),
    .rst_n(rst_n),
    .d    (1'b1),
    .q    (reset_div_n)
  );

  // CONVERTER

  logic signed [7:0] tdc_phase;
  logic              tdc_sat, tdc_sat_late;
  logic [3:0]        coarse_sample, fine_sample;

  tdc_decode decode (
    .clk_ref    (clk_ref),
    .rst_n      (reset_n),
    .qc         (qc),
    .qf         (qf),
    .phase      (tdc_phase),
    .sat        (tdc_sat),
    .sat_late   (tdc_sat_late),
    .coarse_sample(coarse_sample),
    .fine_sample(fine_sample)
  );

  // WIDE-RANGE PHASE

  logic                restart;
  logic signed [11:0]  wide_phase;
  logic signed [11:0]  count_error;
  logic                wide, edge_zone;

  phase_ext extension (
    .clk_ref      (clk_ref),
    .clk_div      (clk_div),
    .rst_n        (reset_n),
    .div_rst_n_div(div_rst_n),
    .s            (s),
    .m            (m),
    .restart      (restart),
    .tdc_phase    (tdc_phase),
    .count_error  (count_error),
    .phase        (wide_phase),
    .wide         (wide),
    .edge_zone    (edge_zone)
  );

  // REFERENCE LOSS

  logic lor_ref;

  lor_detect reference_watch (
    .clk_ref  (clk_ref),
    .clk_div  (clk_div),
    .rst_n_ref(reset_n),
    .rst_n_div(reset_div_n),
    .lor      (lor)
  );

  synchroniser #(.WIDTH(1)) lor_sync (
    .clk  (clk_ref),
    .rst_n(reset_n),
    .d    (lor),
    .q    (lor_ref)
  );

  // REGISTERS

  logic              enable, force_bypass, recalibrate, preset, hold;
  logic [2:0]        ratio;
  logic [4:0][15:0]  band, gain;
  logic [3:0]        trim;
  logic              band_write, gain_write, trim_write;
  logic [2:0]        band_index, gain_index;
  logic [15:0]       band_data, gain_data;
  logic [3:0]        trim_data;
  logic [3:0]        state;
  logic [2:0]        work;
  logic [1:0]        sel_readback;
  logic              on_bypass;
  logic signed [11:0] filter_phase;

  // The mux switches on its own clocks' falling edges, so the readback is
  // taken two cycles after sel.
  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      sel_readback <= '0;
    else
      sel_readback <= {sel_readback[0], sel};
  end

  assign on_bypass = !sel_readback[1] && !sel;

  logic              ctrl_write;
  logic [4:0][6:0]   band_coarse;
  logic [4:0][8:0]   band_word;
  logic [4:0][7:0]   alpha_stored, rho_stored;
  logic [4:0]        band_load, gain_load;

  regs registers (
    .clk_ref         (clk_ref),
    .rst_n           (reset_n),
    .addr            (addr),
    .wdata           (wdata),
    .we              (we),
    .rdata           (rdata),
    .enable          (enable),
    .ratio           (ratio),
    .force_bypass    (force_bypass),
    .recalibrate     (recalibrate),
    .preset          (preset),
    .hold            (hold),
    .ctrl_write      (ctrl_write),
    .band_coarse     (band_coarse),
    .band_word       (band_word),
    .alpha           (alpha_stored),
    .rho             (rho_stored),
    .g               (trim),
    .status_locked   (locked),
    .status_lor      (lor_ref),
    .status_cal_done (cal_done),
    .status_cal_fail (cal_fail),
    .status_on_bypass(on_bypass),
    .status_state    (state),
    .status_ratio    (work),
    .status_phase    (filter_phase),
    .band_load       (band_load),
    .band_coarse_in  ({5{band_data[15:9]}}),
    .band_word_in    ({5{band_data[8:0]}}),
    .gain_load       (gain_load),
    .alpha_in        ({5{gain_data[15:8]}}),
    .rho_in          ({5{gain_data[7:0]}}),
    .trim_load       (trim_write),
    .g_in            (trim_data)
  );

  always_comb begin
    for (int i = 0; i < 5; i++) begin
      band[i]      = {band_coarse[i], band_word[i]};
      gain[i]      = {alpha_stored[i], rho_stored[i]};
      band_load[i] = band_write && band_index == 3'(i);
      gain_load[i] = gain_write && gain_index == 3'(i);
    end
  end

  // FILTER

  logic [7:0]  alpha, rho;
  logic        filter_load, filter_hold, integral_only, filter_sat, gear, coast, zone_step;
  logic [17:0] filter_load_word, integral, word;
  logic [5:0]  count;

  loop_filter filter (
    .clk_ref      (clk_ref),
    .rst_n        (reset_n),
    .phase        (filter_phase),
    .alpha        (alpha),
    .rho          (rho),
    .load         (filter_load),
    .load_word    (filter_load_word),
    .hold         (filter_hold),
    .gear         (gear),
    .coast        (coast),
    .zone_step    (zone_step),
    .integral_only(integral_only),
    .integral     (integral),
    .word         (word),
    .count        (count),
    .fine         (fine)
  );

  // LOCK

  // locked falls on the edge that leaves lock, not one cycle later, so the
  // clear is also applied to the output.
  logic              lock_clear, lock_enable, lock_flag;
  logic signed [7:0] lock_phase;

  assign lock_phase = (filter_phase > 12'sd127) ? 8'sd127 :
                      (filter_phase < -12'sd127) ? -8'sd127 : 8'(filter_phase);

  lock_detect lock (
    .clk_ref(clk_ref),
    .rst_n  (reset_n),
    .lor    (lor),
    .clear  (lock_clear),
    .enable (lock_enable),
    .phase  (lock_phase),
    .sat    (filter_sat),
    .locked (lock_flag)
  );

  assign locked = lock_flag && !lock_clear;

  // SEQUENCER

  logic settled;

  sequencer control (
    .clk_ref         (clk_ref),
    .rst_n           (reset_n),
    .enable          (enable),
    .ratio           (ratio),
    .force_bypass    (force_bypass),
    .recalibrate     (recalibrate),
    .preset          (preset),
    .hold            (hold),
    .band            (band),
    .gain            (gain),
    .trim            (trim),
    .tdc_phase       (tdc_phase),
    .tdc_sat         (tdc_sat),
    .coarse_count    (coarse_sample),
    .fine_count      (fine_sample),
    .wide_phase      (wide_phase),
    .count_error     (count_error),
    .wide            (wide),
    .edge_zone       (edge_zone),
    .locked          (locked),
    .lor             (lor_ref),
    .integral        (integral),
    .word            (word),
    .filter_phase    (filter_phase),
    .filter_sat      (filter_sat),
    .alpha           (alpha),
    .rho             (rho),
    .filter_load     (filter_load),
    .filter_load_word(filter_load_word),
    .filter_hold     (filter_hold),
    .integral_only   (integral_only),
    .gear            (gear),
    .coast           (coast),
    .zone_step       (zone_step),
    .lock_clear      (lock_clear),
    .lock_enable     (lock_enable),
    .restart         (restart),
    .band_write      (band_write),
    .band_index      (band_index),
    .band_data       (band_data),
    .gain_write      (gain_write),
    .gain_index      (gain_index),
    .gain_data       (gain_data),
    .trim_write      (trim_write),
    .trim_data       (trim_data),
    .coarse          (coarse),
    .g               (g),
    .m               (m),
    .cal             (cal),
    .bias_en         (bias_en),
    .bias_byp        (bias_byp),
    .dco_en          (dco_en),
    .div_rst_n       (div_rst_n),
    .sel             (sel),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .settled         (settled),
    .state           (state),
    .work            (work)
  );

  // OUTPUT HOLD ON REFERENCE LOSS

  // Without settled codes the DCO would put a trial frequency on the output,
  // so the output is held low instead while the reference is gone.
  assign mux_rst_n = !(lor && !settled);

endmodule
