module rimtank_logic_regs #(
  parameter logic [11:0] GainReset = 12'd510
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [3:0]  addr_i,
  input  logic [7:0]  wdata_i,
  input  logic        we_i,
  output logic [7:0]  rdata_o,
  output logic        enable_o,
  output logic        band_ovr_o,
  output logic [2:0]  band_ovr_code_o,
  output logic        ptrim_ovr_o,
  output logic [4:0]  ptrim_ovr_code_o,
  output logic [11:0] gain_k_o,
  input  logic [2:0]  band_i,
  input  logic [4:0]  ptrim_i,
  input  logic [11:0] count_i,
  input  logic        locked_i,
  input  logic        locked_set_i,
  input  logic        lol_set_i,
  input  logic        cal_fail_set_i,
  output logic        lol_o,
  output logic        cal_fail_o
);

  localparam logic [3:0] AddrControl  = 4'h0;
  localparam logic [3:0] AddrBandOvr  = 4'h1;
  localparam logic [3:0] AddrPtrimOvr = 4'h2;
  localparam logic [3:0] AddrBand     = 4'h3;
  localparam logic [3:0] AddrPtrim    = 4'h4;
  localparam logic [3:0] AddrStatus   = 4'h5;
  localparam logic [3:0] AddrGainLow  = 4'h6;
  localparam logic [3:0] AddrGainHigh = 4'h7;
  localparam logic [3:0] AddrCountLow = 4'h8;
  localparam logic [3:0] AddrCountHigh = 4'h9;

  logic        enable_q, enable_d;
  logic        band_ovr_q, band_ovr_d;
  logic [2:0]  band_code_q, band_code_d;
  logic        ptrim_ovr_q, ptrim_ovr_d;
  logic [4:0]  ptrim_code_q, ptrim_code_d;
  logic [11:0] gain_k_q, gain_k_d;
  logic        locked_seen_q, locked_seen_d;
  logic        lol_q, lol_d;
  logic        cal_fail_q, cal_fail_d;
  logic [7:0]  rdata_q, rdata_d;

  // writes, where a status event beats a clear in the same cycle
  always_comb begin
    enable_d      = enable_q;
    band_ovr_d    = band_ovr_q;
    band_code_d   = band_code_q;
    ptrim_ovr_d   = ptrim_ovr_q;
    ptrim_code_d  = ptrim_code_q;
    gain_k_d      = gain_k_q;
    locked_seen_d = locked_seen_q;
    lol_d         = lol_q;
    cal_fail_d    = cal_fail_q;

    if (we_i) begin
      unique case (addr_i)
        AddrControl: enable_d = wdata_i[0];
        AddrBandOvr: begin
          band_ovr_d  = wdata_i[3];
          band_code_d = wdata_i[2:0];
        end
        AddrPtrimOvr: begin
          ptrim_ovr_d  = wdata_i[5];
          ptrim_code_d = wdata_i[4:0];
        end
        AddrStatus: begin
          locked_seen_d = locked_seen_q & ~wdata_i[0];
          lol_d         = lol_q & ~wdata_i[1];
          cal_fail_d    = cal_fail_q & ~wdata_i[2];
        end
        AddrGainLow:  gain_k_d[7:0]  = wdata_i;
        AddrGainHigh: gain_k_d[11:8] = wdata_i[3:0];
        default: ;
      endcase
    end

    locked_seen_d = locked_seen_d | locked_set_i;
    lol_d         = lol_d | lol_set_i;
    cal_fail_d    = cal_fail_d | cal_fail_set_i;
  end

  // reads, one cycle late
  always_comb begin
    unique case (addr_i)
      AddrControl:   rdata_d = {7'd0, enable_q};
      AddrBandOvr:   rdata_d = {4'd0, band_ovr_q, band_code_q};
      AddrPtrimOvr:  rdata_d = {2'd0, ptrim_ovr_q, ptrim_code_q};
      AddrBand:      rdata_d = {5'd0, band_i};
      AddrPtrim:     rdata_d = {3'd0, ptrim_i};
      AddrStatus:    rdata_d = {4'd0, locked_i, cal_fail_q, lol_q, locked_seen_q};
      AddrGainLow:   rdata_d = gain_k_q[7:0];
      AddrGainHigh:  rdata_d = {4'd0, gain_k_q[11:8]};
      AddrCountLow:  rdata_d = count_i[7:0];
      AddrCountHigh: rdata_d = {4'd0, count_i[11:8]};
      default:       rdata_d = 8'd0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q      <= 1'b1;
      band_ovr_q    <= 1'b0;
      band_code_q   <= 3'd4;
      ptrim_ovr_q   <= 1'b0;
      ptrim_code_q  <= 5'd16;
      gain_k_q      <= GainReset;
      locked_seen_q <= 1'b0;
      lol_q         <= 1'b0;
      cal_fail_q    <= 1'b0;
      rdata_q       <= 8'd0;
    end else begin
      enable_q      <= enable_d;
      band_ovr_q    <= band_ovr_d;
      band_code_q   <= band_code_d;
      ptrim_ovr_q   <= ptrim_ovr_d;
      ptrim_code_q  <= ptrim_code_d;
      gain_k_q      <= gain_k_d;
      locked_seen_q <= locked_seen_d;
      lol_q         <= lol_d;
      cal_fail_q    <= cal_fail_d;
      rdata_q       <= rdata_d;
    end
  end

  assign rdata_o          = rdata_q;
  assign enable_o         = enable_q;
  assign band_ovr_o       = band_ovr_q;
  assign band_ovr_code_o  = band_code_q;
  assign ptrim_ovr_o      = ptrim_ovr_q;
  assign ptrim_ovr_code_o = ptrim_code_q;
  assign gain_k_o         = gain_k_q;
  assign lol_o            = lol_q;
  assign cal_fail_o       = cal_fail_q;

endmodule
