module rimtank_logic_fbcount #(
  parameter int unsigned Width = 4
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             fb_i,
  input  logic             fb_rst_ni,
  output logic [Width-1:0] delta_o
);

  // feedback domain
  logic             fb_rst_sync_n;
  logic [Width-1:0] fb_bin_q, fb_bin_d;
  logic [Width-1:0] fb_gray_q, fb_gray_d;

  rimtank_logic_sync u_fb_reset (
    .clk_i  (fb_i),
    .rst_ni (fb_rst_ni),
    .d_i    (1'b1),
    .q_o    (fb_rst_sync_n)
  );

  assign fb_bin_d  = fb_bin_q + 1'b1;
  assign fb_gray_d = fb_bin_d ^ (fb_bin_d >> 1);

  always_ff @(posedge fb_i or negedge fb_rst_sync_n) begin
    if (!fb_rst_sync_n) begin
      fb_bin_q  <= '0;
      fb_gray_q <= '0;
    end else begin
      fb_bin_q  <= fb_bin_d;
      fb_gray_q <= fb_gray_d;
    end
  end

  // crossing into clk, Gray code only
  logic [Width-1:0] gray_sync;
  logic [Width-1:0] bin_sync;
  logic [Width-1:0] bin_q;
  logic [Width-1:0] delta_q;

  rimtank_logic_sync #(
    .Width (Width)
  ) u_gray_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (fb_gray_q),
    .q_o    (gray_sync)
  );

  always_comb begin
    bin_sync[Width-1] = gray_sync[Width-1];
    for (int i = Width - 2; i >= 0; i--) begin
      bin_sync[i] = bin_sync[i+1] ^ gray_sync[i];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bin_q   <= '0;
      delta_q <= '0;
    end else begin
      bin_q   <= bin_sync;
      delta_q <= bin_sync - bin_q;
    end
  end

  assign delta_o = delta_q;

endmodule
