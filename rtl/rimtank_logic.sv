module rimtank_logic #(
  parameter int unsigned SettleCycles = 1094,
  parameter logic [11:0] GainReset    = 12'd510
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       fb_i,
  input  logic [3:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  input  logic       reg_we_i,
  output logic [7:0] reg_rdata_o,
  output logic [2:0] band_o,
  output logic [4:0] ptrim_o,
  output logic       hold_o,
  output logic       preset_o,
  output logic       force_up_o,
  output logic       force_dn_o,
  output logic       cp_en_o,
  output logic       pd_o,
  output logic       locked_o,
  output logic       lol_o,
  output logic       cal_fail_o
);

  localparam int unsigned DeltaWidth = 4;

  logic                  rst_sync_n;
  logic [DeltaWidth-1:0] fb_delta;
  logic                  enable;
  logic                  band_ovr;
  logic [2:0]            band_ovr_code;
  logic                  ptrim_ovr;
  logic [4:0]            ptrim_ovr_code;
  logic [11:0]           gain_k;
  logic [2:0]            band;
  logic [4:0]            ptrim;
  logic [11:0]           count;
  logic                  locked_set, lol_set, cal_fail_set;

  // reset released on clk
  rimtank_logic_sync u_reset (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rst_sync_n)
  );

  rimtank_logic_fbcount #(
    .Width (DeltaWidth)
  ) u_fbcount (
    .clk_i     (clk_i),
    .rst_ni    (rst_sync_n),
    .fb_i      (fb_i),
    .fb_rst_ni (rst_ni),
    .delta_o   (fb_delta)
  );

  rimtank_logic_seq #(
    .SettleCycles (SettleCycles),
    .DeltaWidth   (DeltaWidth)
  ) u_seq (
    .clk_i          (clk_i),
    .rst_ni         (rst_sync_n),
    .enable_i       (enable),
    .band_ovr_i     (band_ovr),
    .ptrim_ovr_i    (ptrim_ovr),
    .gain_k_i       (gain_k),
    .fb_delta_i     (fb_delta),
    .band_o         (band),
    .ptrim_o        (ptrim),
    .hold_o         (hold_o),
    .preset_o       (preset_o),
    .force_up_o     (force_up_o),
    .force_dn_o     (force_dn_o),
    .cp_en_o        (cp_en_o),
    .locked_o       (locked_o),
    .locked_set_o   (locked_set),
    .lol_set_o      (lol_set),
    .cal_fail_set_o (cal_fail_set),
    .count_o        (count)
  );

  rimtank_logic_regs #(
    .GainReset (GainReset)
  ) u_regs (
    .clk_i            (clk_i),
    .rst_ni           (rst_sync_n),
    .addr_i           (reg_addr_i),
    .wdata_i          (reg_wdata_i),
    .we_i             (reg_we_i),
    .rdata_o          (reg_rdata_o),
    .enable_o         (enable),
    .band_ovr_o       (band_ovr),
    .band_ovr_code_o  (band_ovr_code),
    .ptrim_ovr_o      (ptrim_ovr),
    .ptrim_ovr_code_o (ptrim_ovr_code),
    .gain_k_o         (gain_k),
    .band_i           (band),
    .ptrim_i          (ptrim),
    .count_i          (count),
    .locked_i         (locked_o),
    .locked_set_i     (locked_set),
    .lol_set_i        (lol_set),
    .cal_fail_set_i   (cal_fail_set),
    .lol_o            (lol_o),
    .cal_fail_o       (cal_fail_o)
  );

  // overrides act at once
  assign band_o  = band_ovr ? band_ovr_code : band;
  assign ptrim_o = ptrim_ovr ? ptrim_ovr_code : ptrim;
  assign pd_o    = ~enable;

endmodule
