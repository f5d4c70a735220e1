// d_cosim takes one input and one output vector, each listed MSB first on
// the instance line, so the first node is bit 15 of in_i and bit 24 of out_o.
//
// in_i:   15 clk, 14 rst_n, 13 fb, 12 reg_we, 11:8 reg_addr[3:0], 7:0 reg_wdata[7:0]
// out_o:  24:22 band[2:0], 21:17 ptrim[4:0], 16 hold, 15 preset, 14 force_up,
//         13 force_dn, 12 cp_en, 11 pd, 10 locked, 9 lol, 8 cal_fail, 7:0 reg_rdata[7:0]
module rimtank_logic_cosim #(
  parameter int unsigned SettleCycles = 1094
) (
  input  logic [15:0] in_i,
  output logic [24:0] out_o
);

  rimtank_logic #(
    .SettleCycles (SettleCycles)
  ) u_logic (
    .clk_i       (in_i[15]),
    .rst_ni      (in_i[14]),
    .fb_i        (in_i[13]),
    .reg_we_i    (in_i[12]),
    .reg_addr_i  (in_i[11:8]),
    .reg_wdata_i (in_i[7:0]),
    .reg_rdata_o (out_o[7:0]),
    .band_o      (out_o[24:22]),
    .ptrim_o     (out_o[21:17]),
    .hold_o      (out_o[16]),
    .preset_o    (out_o[15]),
    .force_up_o  (out_o[14]),
    .force_dn_o  (out_o[13]),
    .cp_en_o     (out_o[12]),
    .pd_o        (out_o[11]),
    .locked_o    (out_o[10]),
    .lol_o       (out_o[9]),
    .cal_fail_o  (out_o[8])
  );

endmodule
