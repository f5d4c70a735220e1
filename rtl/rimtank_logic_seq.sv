module rimtank_logic_seq #(
  parameter int unsigned SettleCycles    = 1094,
  parameter int unsigned GapCycles       = 16,
  parameter int unsigned BandCycles      = 256,
  parameter int unsigned TrimCycles      = 512,
  parameter int unsigned BandTarget      = 512,
  parameter int unsigned BandHalfStep    = 6,
  parameter int unsigned LockTolerance   = 1,
  parameter int unsigned UnlockTolerance = 2,
  parameter int unsigned LockWindows     = 4,
  parameter logic [2:0]  PresetBand      = 3'd4,
  parameter logic [4:0]  PresetPtrim     = 5'd16,
  parameter logic [4:0]  MeasureCode     = 5'd3,
  parameter int unsigned DeltaWidth      = 4
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  enable_i,
  input  logic                  band_ovr_i,
  input  logic                  ptrim_ovr_i,
  input  logic [11:0]           gain_k_i,
  input  logic [DeltaWidth-1:0] fb_delta_i,
  output logic [2:0]            band_o,
  output logic [4:0]            ptrim_o,
  output logic                  hold_o,
  output logic                  preset_o,
  output logic                  force_up_o,
  output logic                  force_dn_o,
  output logic                  cp_en_o,
  output logic                  locked_o,
  output logic                  locked_set_o,
  output logic                  lol_set_o,
  output logic                  cal_fail_set_o,
  output logic [11:0]           count_o
);

  localparam int unsigned CountWidth = 12;
  localparam int unsigned TimerWidth = 11;

  localparam logic [TimerWidth-1:0] SettleLast = TimerWidth'(SettleCycles - 1);
  localparam logic [TimerWidth-1:0] GapLast    = TimerWidth'(GapCycles - 1);
  localparam logic [TimerWidth-1:0] BandLast   = TimerWidth'(BandCycles - 1);
  localparam logic [TimerWidth-1:0] TrimLast   = TimerWidth'(TrimCycles - 1);
  localparam logic [CountWidth-1:0] Target     = CountWidth'(BandTarget);
  localparam logic [CountWidth-1:0] HalfStep   = CountWidth'(BandHalfStep);
  localparam logic [CountWidth-1:0] LockTol    = CountWidth'(LockTolerance);
  localparam logic [CountWidth-1:0] UnlockTol  = CountWidth'(UnlockTolerance);
  localparam logic [2:0]            LockRun    = 3'(LockWindows);
  localparam logic [4:0]            PtrimMax   = 5'd31;

  typedef enum logic [3:0] {
    StIdle,
    StSettle,
    StBandGap,
    StBandCount,
    StUpGap,
    StUpCount,
    StDnGap,
    StDnCount,
    StDivide,
    StRun
  } state_e;

  state_e                  state_q, state_d;
  logic [TimerWidth-1:0]   timer_q, timer_d;
  logic [CountWidth-1:0]   count_q, count_d;
  logic [CountWidth-1:0]   last_count_q, last_count_d;
  logic [1:0]              step_q, step_d;
  logic [2:0]              band_q, band_d;
  logic [2:0]              best_band_q, best_band_d;
  logic [CountWidth-1:0]   best_error_q, best_error_d;
  logic                    band_fail_q, band_fail_d;
  logic [CountWidth-1:0]   up_count_q, up_count_d;
  logic [13:0]             remainder_q, remainder_d;
  logic [12:0]             divisor_q, divisor_d;
  logic [4:0]              quotient_q, quotient_d;
  logic [4:0]              ptrim_q, ptrim_d;
  logic [2:0]              good_q, good_d;
  logic                    locked_q, locked_d;
  logic                    hold_q, preset_q, force_up_q, force_dn_q, cp_en_q;
  logic                    hold_d, preset_d, force_up_d, force_dn_d, cp_en_d;
  logic                    locked_set_q, lol_set_q, cal_fail_set_q;
  logic                    locked_set_d, lol_set_d, cal_fail_set_d;
  logic                    search_done;

  // window arithmetic
  logic [CountWidth-1:0] window_count;
  logic [CountWidth-1:0] window_error;
  logic                  window_slow;
  logic                  window_better;
  logic [CountWidth:0]   gain_difference;

  assign window_count    = count_q + CountWidth'(fb_delta_i);
  assign window_slow     = window_count < Target;
  assign window_error    = window_slow ? Target - window_count : window_count - Target;
  assign window_better   = (step_q == 2'd0) || (window_error < best_error_q);
  assign gain_difference = {1'b0, up_count_q} - {1'b0, window_count};

  always_comb begin
    state_d        = state_q;
    timer_d        = timer_q + 1'b1;
    count_d        = window_count;
    last_count_d   = last_count_q;
    step_d         = step_q;
    band_d         = band_q;
    best_band_d    = best_band_q;
    best_error_d   = best_error_q;
    band_fail_d    = band_fail_q;
    up_count_d     = up_count_q;
    remainder_d    = remainder_q;
    divisor_d      = divisor_q;
    quotient_d     = quotient_q;
    ptrim_d        = ptrim_q;
    good_d         = good_q;
    locked_d       = locked_q;
    locked_set_d   = 1'b0;
    lol_set_d      = 1'b0;
    cal_fail_set_d = 1'b0;
    search_done    = 1'b0;

    unique case (state_q)
      StIdle: begin
        timer_d = '0;
        if (enable_i) begin
          state_d = StSettle;
        end
      end

      StSettle: begin
        if (timer_q == SettleLast) begin
          timer_d     = '0;
          step_d      = 2'd0;
          band_fail_d = 1'b0;
          if (!band_ovr_i) begin
            state_d = StBandGap;
          end else if (!ptrim_ovr_i) begin
            state_d = StUpGap;
            ptrim_d = MeasureCode;
          end else begin
            state_d = StRun;
            count_d = '0;
          end
        end
      end

      // band search
      StBandGap: begin
        if (timer_q == GapLast) begin
          timer_d = '0;
          count_d = '0;
          state_d = StBandCount;
        end
      end

      StBandCount: begin
        if (timer_q == BandLast) begin
          timer_d      = '0;
          last_count_d = window_count;
          if (window_better) begin
            best_band_d  = band_q;
            best_error_d = window_error;
          end
          state_d     = StBandGap;
          step_d      = step_q + 1'b1;
          search_done = 1'b0;
          unique case (step_q)
            2'd0: band_d = window_slow ? band_q + 3'd2 : band_q - 3'd2;
            2'd1: band_d = window_slow ? band_q + 3'd1 : band_q - 3'd1;
            2'd2: begin
              // the neighbour on the target's side, none above band 7
              if (window_slow && band_q == 3'd7) begin
                search_done = 1'b1;
              end else begin
                band_d = window_slow ? band_q + 3'd1 : band_q - 3'd1;
              end
            end
            default: search_done = 1'b1;
          endcase

          if (search_done) begin
            band_d      = best_band_d;
            band_fail_d = best_error_d > HalfStep;
            if (!ptrim_ovr_i) begin
              state_d = StUpGap;
              ptrim_d = MeasureCode;
            end else begin
              state_d        = StRun;
              count_d        = '0;
              cal_fail_set_d = best_error_d > HalfStep;
            end
          end
        end
      end

      // proportional gain, forced up then down
      StUpGap: begin
        if (timer_q == GapLast) begin
          timer_d = '0;
          count_d = '0;
          state_d = StUpCount;
        end
      end

      StUpCount: begin
        if (timer_q == TrimLast) begin
          timer_d      = '0;
          up_count_d   = window_count;
          last_count_d = window_count;
          state_d      = StDnGap;
        end
      end

      StDnGap: begin
        if (timer_q == GapLast) begin
          timer_d = '0;
          count_d = '0;
          state_d = StDnCount;
        end
      end

      StDnCount: begin
        if (timer_q == TrimLast) begin
          timer_d      = '0;
          last_count_d = window_count;
          state_d      = StDivide;
          // round(K / D) as floor((2 K + D) / (2 D)), and no gain at all gives the top code
          if (gain_difference[CountWidth] || gain_difference == '0) begin
            remainder_d = '0;
            divisor_d   = 13'd1;
            quotient_d  = PtrimMax;
          end else begin
            remainder_d = {1'b0, gain_k_i, 1'b0} + 14'(gain_difference[CountWidth-1:0]);
            divisor_d   = {gain_difference[CountWidth-1:0], 1'b0};
            quotient_d  = 5'd0;
          end
        end
      end

      StDivide: begin
        timer_d = '0;
        if (remainder_q >= 14'(divisor_q) && quotient_q != PtrimMax) begin
          remainder_d = remainder_q - 14'(divisor_q);
          quotient_d  = quotient_q + 1'b1;
        end else begin
          ptrim_d        = quotient_q;
          state_d        = StRun;
          count_d        = '0;
          cal_fail_set_d = band_fail_q || quotient_q == 5'd0 || quotient_q == PtrimMax;
        end
      end

      // released loop, lock detection
      StRun: begin
        if (timer_q == BandLast) begin
          timer_d      = '0;
          count_d      = '0;
          last_count_d = window_count;
          if (window_error <= LockTol) begin
            if (good_q != LockRun) begin
              good_d = good_q + 1'b1;
            end
            if (good_q == LockRun - 1'b1) begin
              locked_d     = 1'b1;
              locked_set_d = 1'b1;
            end
          end else begin
            good_d = '0;
            if (locked_q && window_error > UnlockTol) begin
              locked_d  = 1'b0;
              lol_set_d = 1'b1;
            end
          end
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    if (!enable_i) begin
      state_d  = StIdle;
      band_d   = PresetBand;
      ptrim_d  = PresetPtrim;
      good_d   = '0;
      locked_d = 1'b0;
    end
  end

  // loop controls follow the next state
  always_comb begin
    hold_d     = 1'b1;
    preset_d   = 1'b1;
    force_up_d = 1'b0;
    force_dn_d = 1'b0;
    cp_en_d    = 1'b0;
    unique case (state_d)
      StUpGap, StUpCount: begin
        cp_en_d    = 1'b1;
        force_up_d = 1'b1;
      end
      StDnGap, StDnCount: begin
        cp_en_d    = 1'b1;
        force_dn_d = 1'b1;
      end
      StRun: begin
        hold_d   = 1'b0;
        preset_d = 1'b0;
        cp_en_d  = 1'b1;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= StIdle;
      timer_q        <= '0;
      count_q        <= '0;
      last_count_q   <= '0;
      step_q         <= '0;
      band_q         <= PresetBand;
      best_band_q    <= PresetBand;
      best_error_q   <= '0;
      band_fail_q    <= 1'b0;
      up_count_q     <= '0;
      remainder_q    <= '0;
      divisor_q      <= '0;
      quotient_q     <= '0;
      ptrim_q        <= PresetPtrim;
      good_q         <= '0;
      locked_q       <= 1'b0;
      hold_q         <= 1'b1;
      preset_q       <= 1'b1;
      force_up_q     <= 1'b0;
      force_dn_q     <= 1'b0;
      cp_en_q        <= 1'b0;
      locked_set_q   <= 1'b0;
      lol_set_q      <= 1'b0;
      cal_fail_set_q <= 1'b0;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      count_q        <= count_d;
      last_count_q   <= last_count_d;
      step_q         <= step_d;
      band_q         <= band_d;
      best_band_q    <= best_band_d;
      best_error_q   <= best_error_d;
      band_fail_q    <= band_fail_d;
      up_count_q     <= up_count_d;
      remainder_q    <= remainder_d;
      divisor_q      <= divisor_d;
      quotient_q     <= quotient_d;
      ptrim_q        <= ptrim_d;
      good_q         <= good_d;
      locked_q       <= locked_d;
      hold_q         <= hold_d;
      preset_q       <= preset_d;
      force_up_q     <= force_up_d;
      force_dn_q     <= force_dn_d;
      cp_en_q        <= cp_en_d;
      locked_set_q   <= locked_set_d;
      lol_set_q      <= lol_set_d;
      cal_fail_set_q <= cal_fail_set_d;
    end
  end

  assign band_o     = band_q;
  assign ptrim_o    = ptrim_q;
  assign hold_o     = hold_q;
  assign preset_o   = preset_q;
  assign force_up_o = force_up_q;
  assign force_dn_o = force_dn_q;
  assign cp_en_o    = cp_en_q;
  assign locked_o   = locked_q;
  assign count_o    = last_count_q;

  assign locked_set_o   = locked_set_q;
  assign lol_set_o      = lol_set_q;
  assign cal_fail_set_o = cal_fail_set_q;

endmodule
