`timescale 1ns / 1ps

// The oscillator is a counter model. Once released, the loop pulls fb onto the
// reference when the band reaches it and holds it at the band's edge otherwise.
module logic_standin_tb;

  localparam real BandStep = 41.0e6;
  localparam real Reach = 33.0e6;
  localparam real GainPerCode = 221.0e6 / 16.0;
  // the forced step reads this share of the small-signal gain, as the oscillator bench's kvp_force_ratio
  localparam real ForcedShare = 0.95;

  real ref_freq = 156.25e6;
  real band_zero = 2.5e9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic [4:0] ptrim;
  logic       hold, preset, force_up, force_dn, cp_en, pd, locked, lol, cal_fail;
  int failures = 0;
  logic forced = 1'b0;
  logic moved = 1'b0;

  always @(posedge clk) begin
    forced |= force_up | force_dn;
    moved |= band != 3'd3 || ptrim != 5'd20;
  end

  rimtank_logic dut (
    .clk_i (clk), .rst_ni (rst_n), .fb_i (fb),
    .reg_addr_i (reg_addr), .reg_wdata_i (reg_wdata), .reg_we_i (reg_we),
    .reg_rdata_o (reg_rdata), .band_o (band), .ptrim_o (ptrim),
    .hold_o (hold), .preset_o (preset), .force_up_o (force_up), .force_dn_o (force_dn),
    .cp_en_o (cp_en), .pd_o (pd), .locked_o (locked), .lol_o (lol), .cal_fail_o (cal_fail)
  );

  function automatic real oscillator(input logic [2:0] code);
    real free;
    free = band_zero + BandStep * code;
    if (cp_en && force_up) free += ForcedShare * GainPerCode * ptrim;
    if (cp_en && force_dn) free -= ForcedShare * GainPerCode * ptrim;
    if (!preset && !hold) begin
      if (16.0 * ref_freq > free + Reach) return free + Reach;
      if (16.0 * ref_freq < free - Reach) return free - Reach;
      return 16.0 * ref_freq;
    end
    return free;
  endfunction

  always begin
    #(0.5e9 / ref_freq * 2.0) clk = ~clk;
  end

  initial begin
    #2.1;
    forever #(0.5e9 / (oscillator(band) / 16.0)) fb = ~fb;
  end

  task automatic write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic restart(input real zero);
    rst_n = 1'b0;
    band_zero = zero;
    ref_freq = 156.25e6;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic check(input string name, input bit ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s: band %0d ptrim %0d preset %b hold %b cp_en %b locked %b lol %b cal_fail %b",
               name, band, ptrim, preset, hold, cp_en, locked, lol, cal_fail);
    end else begin
      $display("pass %s: band %0d ptrim %0d locked %b lol %b cal_fail %b",
               name, band, ptrim, locked, lol, cal_fail);
    end
  endtask

  initial begin
    // band 4 centred on the target
    restart(2.5e9 - 4 * BandStep + 2.0e6);
    #72us;
    check("normal", band == 4 && ptrim == 16 && locked && !cal_fail && !preset && !hold && cp_en);

    // between bands 2 and 3, nearer 3
    restart(2.5e9 - 2.6 * BandStep);
    #72us;
    check("between", band == 3 && locked && !cal_fail);

    restart(2.5e9);
    #72us;
    check("band0", band == 0 && locked && !cal_fail);

    restart(2.5e9 - 7 * BandStep);
    #72us;
    check("band7", band == 7 && locked && !cal_fail);

    // every band too slow
    restart(2.5e9 - 7 * BandStep - 100e6);
    #72us;
    check("cal_fail", band == 7 && cal_fail && !locked && !preset && !hold && cp_en);

    restart(2.5e9 - 5 * BandStep);
    #72us;
    check("lock before step", band == 5 && locked && !lol);
    ref_freq = 156.25e6 * 1.03;
    #8us;
    check("loss of lock", !locked && lol);

    // overrides written during the settle time, band 3 where the search would take 2
    restart(2.5e9 - 2.3 * BandStep);
    repeat (4) @(negedge clk);
    write(4'h1, 8'h0b);
    write(4'h2, 8'h34);
    forced = 1'b0;
    moved = 1'b0;
    #44us;
    check("override", band == 3 && ptrim == 20 && locked && !cal_fail && !forced && !moved);
    write(4'h5, 8'h00);
    @(negedge clk);
    @(negedge clk);
    check("override status", reg_rdata[0] && reg_rdata[3]);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
