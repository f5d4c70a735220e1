`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int Outputs = 12;
  localparam realtime ClkPeriod = 12.8;
  localparam realtime FbPeriod = 6.4;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       fb_running = 1'b0;
  logic       fb_stopped = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;

  logic [24:0] out_running;
  logic [24:0] out_stopped;
  logic [Outputs-1:0] seen_unknown = '0;
  string names [Outputs] = '{"reg_rdata_o", "band_o", "ptrim_o", "hold_o", "preset_o", "force_up_o",
                             "force_dn_o", "cp_en_o", "pd_o", "locked_o", "lol_o", "cal_fail_o"};
  int edges = 0;

  // one instance sees fb, the other a divider that never started
  rimtank_logic dut_running (
    .clk_i (clk), .rst_ni (rst_n), .fb_i (fb_running),
    .reg_addr_i (reg_addr), .reg_wdata_i (reg_wdata), .reg_we_i (reg_we),
    .reg_rdata_o (out_running[7:0]), .band_o (out_running[10:8]), .ptrim_o (out_running[15:11]),
    .hold_o (out_running[16]), .preset_o (out_running[17]), .force_up_o (out_running[18]),
    .force_dn_o (out_running[19]), .cp_en_o (out_running[20]), .pd_o (out_running[21]),
    .locked_o (out_running[22]), .lol_o (out_running[23]), .cal_fail_o (out_running[24])
  );

  rimtank_logic dut_stopped (
    .clk_i (clk), .rst_ni (rst_n), .fb_i (fb_stopped),
    .reg_addr_i (reg_addr), .reg_wdata_i (reg_wdata), .reg_we_i (reg_we),
    .reg_rdata_o (out_stopped[7:0]), .band_o (out_stopped[10:8]), .ptrim_o (out_stopped[15:11]),
    .hold_o (out_stopped[16]), .preset_o (out_stopped[17]), .force_up_o (out_stopped[18]),
    .force_dn_o (out_stopped[19]), .cp_en_o (out_stopped[20]), .pd_o (out_stopped[21]),
    .locked_o (out_stopped[22]), .lol_o (out_stopped[23]), .cal_fail_o (out_stopped[24])
  );

  function automatic logic [Outputs-1:0] unknown_ports(input logic [24:0] value);
    unknown_ports = {$isunknown(value[24]), $isunknown(value[23]), $isunknown(value[22]),
                     $isunknown(value[21]), $isunknown(value[20]), $isunknown(value[19]),
                     $isunknown(value[18]), $isunknown(value[17]), $isunknown(value[16]),
                     $isunknown(value[15:11]), $isunknown(value[10:8]), $isunknown(value[7:0])};
  endfunction

  always #(ClkPeriod / 2) clk = ~clk;

  // fb a little off the reference and off the clock's edges
  initial begin
    #1.3;
    forever #(FbPeriod / 2 * 1.003) fb_running = ~fb_running;
  end

  // sample on every rising clock edge once reset has been asserted
  logic sampling = 1'b0;
  always @(posedge clk) begin
    if (sampling) begin
      edges++;
      seen_unknown |= unknown_ports(out_running) | unknown_ports(out_stopped);
    end
  end

  initial begin
    rst_n = 1'bx;
    #5 rst_n = 1'b0;
    sampling = 1'b1;
    repeat (8) @(negedge clk);
    rst_n = 1'b1;

    // register traffic while the sequencer runs
    repeat (700) @(negedge clk);
    reg_addr = 4'h5;
    reg_wdata = 8'h07;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = 4'h3;

    // a second reset, asserted between clock edges
    repeat (300) @(negedge clk);
    #3.1 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (2000) @(negedge clk);

    for (int i = 0; i < Outputs; i++) begin
      if (seen_unknown[i]) $display("unknown %s", names[i]);
    end
    $display("sampled_edges = %0d", edges);
    $display("reset_unknowns = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
