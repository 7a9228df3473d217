module schram_logic (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        divclk,
  input  logic        dcmp,
  input  logic        whi,
  input  logic        wlo,
  input  logic        bias_ready,
  input  logic [2:0]  address,
  input  logic [31:0] write_data,
  input  logic        write_strobe,
  output logic [31:0] read_data,
  output logic [4:0]  band,
  output logic [4:0]  gtrim,
  output logic [5:0]  dtrim,
  output logic [4:0]  ptrim,
  output logic [4:0]  itrim,
  output logic [1:0]  ratio,
  output logic        park,
  output logic        ring_en
);

  `include "gtrim_table.svh"

  // register map
  localparam logic [2:0] AddressCtrl = 3'd0;
  localparam logic [2:0] AddressStatus = 3'd1;
  localparam logic [2:0] AddressBand = 3'd2;
  localparam logic [2:0] AddressDtrim = 3'd3;
  localparam logic [2:0] AddressLolcnt = 3'd4;

  // sequence timing in reference cycles
  localparam logic [7:0] StartCycles = 8'd16;
  localparam logic [7:0] SearchSettleCycles = 8'd4;
  localparam logic [7:0] EndSettleCycles = 8'd8;
  // an itrim step reaches the ring as a ramp of 2.1 to 3.5 us (the bias filter). A count taken on the
  // ramp lies between the old and the settled frequency, so it can ask for more codes but never
  // puts the target outside the window. After codes down the high end, which the ramp barely moves,
  // is counted first, and the low end's count is centred 4.6 us after the step.
  localparam logic [7:0] ItrimDownCycles = 8'd255;
  localparam logic [7:0] ItrimUpCycles = 8'd255;
  localparam logic [7:0] ParkSettleCycles = 8'd16;
  localparam logic [7:0] AcquireCycles = 8'd136;
  // the duty sensor settles 0.5 us after a dtrim step (50 cycles). Three more cover the dtrim
  // register and the two-flop synchroniser, so the first decision counted was taken that late.
  localparam logic [7:0] DutySettleCycles = 8'd53;
  localparam logic [4:0] DutyDecisions = 5'd16;
  localparam logic [1:0] ExactTries = 2'd3;
  localparam logic [2:0] ItrimHoldWindows = 3'd4;

  // codes
  localparam logic [4:0] MidCode = 5'd16;
  // the search runs at this park code, a third of the way up the window, so that the band it ends on
  // holds the target in the lower part of the window, where the ring's gain is high and steady
  localparam logic [4:0] SearchCode = 5'd10;
  localparam logic [4:0] TopCode = 5'd31;
  localparam logic [5:0] DutyResetCode = 6'b100000;

  // counts: a 128-cycle estimate is in 1/16 divider cycle, so lock sits at 2048
  localparam logic signed [15:0] Target = 16'sd2048;
  // a window end within 1% of the target is not resolved when the two clocks beat slowly,
  // so the first band tried must hold the target that far inside, or its neighbour is taken
  localparam logic signed [15:0] EndMargin = 16'sd20;
  localparam logic [9:0] SearchTarget = 10'd64;
  // the first park code aims this far (3%) under the target, because a count within 1% of the
  // target beats too slowly against the reference to be resolved, and the nominal curve can miss
  // the corner's by 1.5%
  localparam logic signed [15:0] RefineOffset = 16'sd64;
  localparam logic [9:0] ExactLong = 10'd128;
  // itrim codes down are taken at 2% of the target each, the effect of one code at vlo at tt. Only a
  // fast, cold die has band 31 above the target at vlo, and there a code moves the ring 3 to 3.8%, so
  // one round covers the excess; a die on which a code does less takes another round
  localparam logic signed [15:0] ItrimCodeUnits = 16'sd41;

  typedef enum logic [4:0] {
    Idle, BiasWait, RingStart, SearchSettle, SearchCount, LowSettle, LowCount,
    HighSettle, HighCount, GainTrim, ParkTrim, RefineSettle, RefineCount,
    ParkSettle, Acquire, ExactCount, DutySettle, DutyDecide, Confirm, Locked, Failed
  } state_t;

  // reset and synchronisers
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  logic [3:0] input_meta;
  logic [3:0] input_sync;

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      input_meta <= '0;
      input_sync <= '0;
    end else begin
      input_meta <= {bias_ready, whi, wlo, dcmp};
      input_sync <= input_meta;
    end
  end

  logic bias_ready_sync, whi_sync, wlo_sync, dcmp_sync;
  assign {bias_ready_sync, whi_sync, wlo_sync, dcmp_sync} = input_sync;

  // divider cycles seen in refclk
  logic [5:0] count_now;
  logic [5:0] count_last;
  logic [5:0] count_step;

  divider_counter #(.Width(6)) counter (
    .divclk(divclk),
    .divclk_rst_n(rst_n),
    .refclk(refclk),
    .rst_n(reset_n),
    .count(count_now)
  );

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) count_last <= '0;
    else count_last <= count_now;
  end

  assign count_step = count_now - count_last;

  // count window: a plain count, and a parabola-weighted sum of the steps (weight j*(L-j)),
  // which is the least-squares slope of the count and resolves a fraction of a cycle
  logic window_start;
  logic window_long;
  logic window_busy;
  logic window_done;
  logic [7:0] window_index;
  logic [7:0] window_length;
  logic [9:0] window_count;
  logic signed [14:0] window_weight;
  logic [22:0] window_sum;
  logic [22:0] window_product;
  logic [9:0] window_next;
  logic window_fast;
  logic sure_fast, sure_slow;
  logic [15:0] estimate;

  assign window_product = 23'(count_step[2:0]) * 23'(unsigned'(window_weight[12:0]));
  assign window_next = window_count + 10'(count_step);

  // a 64-cycle search window ends as soon as its verdict is certain: after k steps the rate lies
  // within (count - 1)/k to (count + 1)/k, and one count more is allowed for a sample that resolved late
  assign sure_fast = window_count >= 10'(window_index) + 10'd1;
  assign sure_slow = 16'(window_count + 10'd2) * 16'd64 <= 16'(window_index - 8'd1) * 16'd63;

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      window_busy <= 1'b0;
      window_done <= 1'b0;
      window_index <= '0;
      window_length <= '0;
      window_count <= '0;
      window_weight <= '0;
      window_sum <= '0;
      window_fast <= 1'b0;
    end else begin
      window_done <= 1'b0;
      if (window_start) begin
        window_busy <= 1'b1;
        window_length <= window_long ? 8'd128 : 8'd64;
        window_index <= 8'd1;
        window_weight <= window_long ? 15'sd127 : 15'sd63;
        window_count <= '0;
        window_sum <= '0;
      end else if (window_busy && !window_length[7] && (sure_fast || sure_slow)) begin
        window_busy <= 1'b0;
        window_done <= 1'b1;
        window_fast <= sure_fast;
      end else if (window_busy) begin
        window_count <= window_next;
        window_sum <= window_sum + window_product;
        window_weight <= window_weight + 15'(signed'({1'b0, window_length})) - 15'sd1
                         - 15'(signed'({1'b0, window_index, 1'b0}));
        window_index <= window_index + 8'd1;
        if (window_index == window_length) begin
          window_busy <= 1'b0;
          window_done <= 1'b1;
          window_fast <= window_next >= SearchTarget;
        end
      end
    end
  end

  // 16*128*slope = 96*sum/16383, taken as 3*sum/512
  assign estimate = 16'((25'(window_sum) * 25'd3) >> 9);

  // held under 2^14, far above any ring the window can see, so that it stays positive as signed
  logic signed [15:0] measured;
  assign measured = estimate > 16'd16383 ? 16'sd16383 : signed'(estimate);

  // nominal tuning curve: the fraction of the window-end span (in 1/1024) at each park code,
  // from the tuning bench at tt (gain.CURVE holds the same values); the refine count absorbs
  // what the corners change
  function automatic logic signed [11:0] curve(input logic [4:0] code);
    case (code)
      5'd0: curve = 12'sd0;       5'd1: curve = 12'sd43;      5'd2: curve = 12'sd86;      5'd3: curve = 12'sd129;
      5'd4: curve = 12'sd172;     5'd5: curve = 12'sd214;     5'd6: curve = 12'sd257;     5'd7: curve = 12'sd299;
      5'd8: curve = 12'sd342;     5'd9: curve = 12'sd385;     5'd10: curve = 12'sd428;    5'd11: curve = 12'sd472;
      5'd12: curve = 12'sd516;    5'd13: curve = 12'sd558;    5'd14: curve = 12'sd598;    5'd15: curve = 12'sd636;
      5'd16: curve = 12'sd671;    5'd17: curve = 12'sd704;    5'd18: curve = 12'sd735;    5'd19: curve = 12'sd764;
      5'd20: curve = 12'sd791;    5'd21: curve = 12'sd817;    5'd22: curve = 12'sd843;    5'd23: curve = 12'sd867;
      5'd24: curve = 12'sd891;    5'd25: curve = 12'sd913;    5'd26: curve = 12'sd934;    5'd27: curve = 12'sd955;
      5'd28: curve = 12'sd974;    5'd29: curve = 12'sd992;    5'd30: curve = 12'sd1008;   default: curve = 12'sd1024;
    endcase
  endfunction

  // gain code at the park code: D128 follows the chord of the tuning curve over the window and
  // the loop follows its slope where it locks, so D128 is scaled by slope over chord at ptrim
  logic signed [15:0] difference;
  logic [4:0] slope_low, slope_high;
  logic [12:0] slope_span;
  logic [31:0] operating_difference;
  logic [4:0] gain_code;

  assign slope_low = ptrim == 0 ? 5'd0 : ptrim - 5'd1;
  assign slope_high = ptrim == TopCode ? TopCode : ptrim + 5'd1;
  assign slope_span = (ptrim == 0 || ptrim == TopCode)
                      ? 13'(unsigned'(curve(slope_high) - curve(slope_low))) << 1
                      : 13'(unsigned'(curve(slope_high) - curve(slope_low)));
  // the curve is the tt shape, whose slope over chord in the lower part of the window lies about 3%
  // under the mean of the three corners (ss_hot 1% under, ff_cold 7% over), so the chord's 31 codes
  // are taken as 32 to centre the gain code over the corners
  assign operating_difference = (32'(unsigned'(difference[14:0])) * 32'(slope_span) * 32'd32 + 32'd1024) >> 11;

  always_comb begin
    gain_code = '0;
    for (int c = 0; c < 31; c++) begin
      if (difference > 0 && GTRIM_EDGE[c] >= operating_difference) gain_code = gain_code + 5'd1;
    end
  end

  // park code search: the largest code whose lower half-step point lies at or under the target
  // on the curve through (point_a, freq_a) and (point_b, freq_b)
  logic [4:0] point_a, point_b;
  logic signed [15:0] freq_a, freq_b;
  logic [4:0] park_code;
  logic [4:0] park_trial;
  logic [2:0] park_bit;
  logic signed [12:0] half_step;
  logic signed [12:0] curve_left;
  logic signed [12:0] curve_span;
  logic signed [29:0] park_left;
  logic signed [29:0] park_right;
  logic signed [15:0] park_aim;
  logic refine_pass;

  assign park_trial = park_code | (5'd1 << park_bit);
  assign half_step = (13'(curve(park_trial - 5'd1)) + 13'(curve(park_trial)) + 13'sd1) >>> 1;
  assign curve_left = half_step - 13'(curve(point_a));
  assign curve_span = 13'(curve(point_b)) - 13'(curve(point_a));
  assign park_left = 30'(curve_left) * 30'(freq_b - freq_a);
  assign park_aim = refine_pass ? Target : Target - RefineOffset;
  assign park_right = 30'(park_aim - freq_a) * 30'(curve_span);

  // control and status
  logic ctrl_enable;
  logic [1:0] ctrl_ratio;
  logic ctrl_track;
  logic ctrl_band_override;
  logic ctrl_gain_override;
  logic ctrl_duty_override;

  state_t state;
  logic locked;
  logic error_band, error_gain, error_duty, error_relock;
  logic lol_sticky;
  logic [7:0] lol_count;
  logic [7:0] lock_count;
  logic [1:0] failures;
  logic [7:0] timer;
  logic [2:0] search_bit;
  logic neighbour_tried;
  logic relocking;
  logic signed [15:0] freq_low, freq_high;
  logic [1:0] exact_tries;
  logic [2:0] duty_bit;
  logic duty_round;
  logic dither;
  logic [4:0] decisions;
  logic [4:0] ones;
  logic [5:0] duty_code;
  logic [4:0] ptrim_written;
  logic confirm_second;
  logic [2:0] itrim_hold;
  logic seen_high, seen_low;
  logic itrim_recount;

  logic write_ctrl, write_status, write_band, write_dtrim, write_lolcnt;
  logic restart;

  assign write_ctrl = write_strobe && address == AddressCtrl;
  assign write_status = write_strobe && address == AddressStatus;
  assign write_band = write_strobe && address == AddressBand;
  assign write_dtrim = write_strobe && address == AddressDtrim;
  assign write_lolcnt = write_strobe && address == AddressLolcnt;
  assign restart = write_ctrl && (write_data[3] || write_data[2:1] != ctrl_ratio
                                  || (write_data[0] && !ctrl_enable));

  assign ratio = ctrl_ratio;

  // spare bits of the write bus
  logic unused_write;
  assign unused_write = ^{write_data[31:29], write_data[23:21], write_data[15:13]};
  assign difference = freq_high - freq_low;

  // the target over 5/8 of the way up the span between the window ends, which a search at SearchCode
  // leaves only after drift: the faster neighbour holds it lower
  function automatic logic upper_part(input logic signed [15:0] high, input logic signed [15:0] low);
    upper_part = 17'(Target - low) * 17'sd8 > 17'(high - low) * 17'sd5;
  endfunction

  // itrim codes down for a low end above the target, one for each ItrimCodeUnits of excess, down to 1
  logic signed [15:0] excess;
  logic [4:0] itrim_codes;
  logic [4:0] itrim_down;
  assign excess = measured - Target;

  always_comb begin
    itrim_codes = '0;
    for (int k = 0; k < 15; k++) begin
      if (excess > 16'(k) * ItrimCodeUnits) itrim_codes = itrim_codes + 5'd1;
    end
  end

  assign itrim_down = itrim > itrim_codes ? itrim - itrim_codes : 5'd1;

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      ctrl_enable <= 1'b1;
      ctrl_ratio <= 2'b10;
      ctrl_track <= 1'b1;
      ctrl_band_override <= 1'b0;
      ctrl_gain_override <= 1'b0;
      ctrl_duty_override <= 1'b0;
      state <= Idle;
      band <= MidCode;
      gtrim <= MidCode;
      ptrim <= MidCode;
      itrim <= MidCode;
      duty_code <= DutyResetCode;
      ptrim_written <= MidCode;
      dtrim <= DutyResetCode;
      park <= 1'b1;
      ring_en <= 1'b0;
      locked <= 1'b0;
      error_band <= 1'b0;
      error_gain <= 1'b0;
      error_duty <= 1'b0;
      error_relock <= 1'b0;
      lol_sticky <= 1'b0;
      lol_count <= '0;
      lock_count <= '0;
      failures <= '0;
      timer <= '0;
      search_bit <= '0;
      neighbour_tried <= 1'b0;
      relocking <= 1'b0;
      refine_pass <= 1'b0;
      freq_low <= '0;
      freq_high <= '0;
      point_a <= '0;
      point_b <= '0;
      freq_a <= '0;
      freq_b <= '0;
      park_code <= '0;
      park_bit <= '0;
      exact_tries <= '0;
      duty_bit <= '0;
      duty_round <= 1'b0;
      dither <= 1'b0;
      decisions <= '0;
      ones <= '0;
      confirm_second <= 1'b0;
      itrim_hold <= '0;
      seen_high <= 1'b0;
      seen_low <= 1'b0;
      itrim_recount <= 1'b0;
      window_start <= 1'b0;
      window_long <= 1'b0;
    end else begin
      window_start <= 1'b0;
      if (timer != 0) timer <= timer - 8'd1;
      dither <= duty_round && !dither;
      dtrim <= (duty_round && dither && duty_code != 6'd63) ? duty_code + 6'd1 : duty_code;

      case (state)
        Idle: begin
          ring_en <= 1'b0;
          park <= 1'b1;
          if (ctrl_enable) state <= BiasWait;
        end

        BiasWait: begin
          if (bias_ready_sync) begin
            ring_en <= 1'b1;
            park <= 1'b1;
            ptrim <= SearchCode;
            timer <= StartCycles;
            state <= RingStart;
          end
        end

        RingStart: begin
          itrim_recount <= 1'b0;
          if (timer == 0) begin
            if (ctrl_band_override) begin
              ptrim <= 5'd0;
              neighbour_tried <= 1'b1;
              timer <= EndSettleCycles;
              state <= LowSettle;
            end else begin
              band <= 5'b10000;
              search_bit <= 3'd4;
              timer <= SearchSettleCycles;
              state <= SearchSettle;
            end
          end
        end

        // band search at mid-window; a higher band code is a slower ring
        SearchSettle: begin
          if (timer == 0) begin
            window_start <= 1'b1;
            window_long <= 1'b0;
            state <= SearchCount;
          end
        end

        SearchCount: begin
          if (window_done) begin
            if (!window_fast) band[search_bit] <= 1'b0;
            if (search_bit == 0) begin
              ptrim <= 5'd0;
              neighbour_tried <= 1'b0;
              timer <= EndSettleCycles;
              state <= LowSettle;
            end else begin
              band[search_bit - 3'd1] <= 1'b1;
              search_bit <= search_bit - 3'd1;
              timer <= SearchSettleCycles;
              state <= SearchSettle;
            end
          end
        end

        // window ends, low end first because the search leaves the target below mid-window; when
        // the slowest band is too fast at vlo, itrim steps down by the codes that cover the excess, and
        // the high end and then the low end are counted again, until the target lies inside or itrim
        // reaches 1. The fastest band too slow at vhi steps itrim up one code at a time, up to 30,
        // because a code up moves the low end about ten times as far as the high end.
        LowSettle: begin
          if (timer == 0) begin
            window_start <= 1'b1;
            window_long <= 1'b1;
            state <= LowCount;
          end
        end

        LowCount: begin
          if (window_done) begin
            freq_low <= measured;
            if (measured > Target - EndMargin && !neighbour_tried && band != TopCode) begin
              band <= band + 5'd1;
              neighbour_tried <= 1'b1;
              timer <= EndSettleCycles;
              state <= LowSettle;
            end else if (measured > Target && band == TopCode && itrim > 5'd1
                         && !ctrl_band_override) begin
              itrim <= itrim_down;
              itrim_recount <= 1'b1;
              ptrim <= TopCode;
              timer <= ItrimDownCycles;
              state <= HighSettle;
            end else if (measured > Target && !ctrl_band_override) begin
              band_missed();
            end else if (itrim_recount) begin
              high_end_done(freq_high, measured);
            end else begin
              ptrim <= TopCode;
              timer <= EndSettleCycles;
              state <= HighSettle;
            end
          end
        end

        HighSettle: begin
          if (timer == 0) begin
            window_start <= 1'b1;
            window_long <= 1'b1;
            state <= HighCount;
          end
        end

        HighCount: begin
          if (window_done) begin
            freq_high <= measured;
            if (itrim_recount) begin
              ptrim <= 5'd0;
              timer <= EndSettleCycles;
              state <= LowSettle;
            end else begin
              high_end_done(measured, freq_low);
            end
          end
        end

        // gain code at the final park code
        GainTrim: begin
          if (!ctrl_gain_override) gtrim <= gain_code;
          if (!ctrl_gain_override && (gain_code == 0 || gain_code == TopCode)) begin
            error_gain <= 1'b1;
            state <= Failed;
          end else begin
            timer <= ParkSettleCycles;
            state <= ParkSettle;
          end
        end

        ParkTrim: begin
          if (park_left <= park_right) park_code <= park_trial;
          if (park_bit == 0) begin
            if (!refine_pass && park_left > park_right && park_code == 0) begin
              // aimed at the low end, which is counted already: straight to the final code
              refine_pass <= 1'b1;
              park_bit <= 3'd4;
            end else if (!refine_pass) begin
              ptrim <= (park_left <= park_right) ? park_trial : park_code;
              timer <= EndSettleCycles;
              state <= RefineSettle;
            end else begin
              ptrim <= (park_left <= park_right) ? park_trial : park_code;
              state <= GainTrim;
            end
          end else begin
            park_bit <= park_bit - 3'd1;
          end
        end

        // one count at the first park code, then the curve through it and the low end, because every
        // corner's curve is the nominal one scaled over the lower part of the window but not over the top
        RefineSettle: begin
          if (timer == 0) begin
            window_start <= 1'b1;
            window_long <= 1'b1;
            state <= RefineCount;
          end
        end

        RefineCount: begin
          if (window_done) begin
            refine_pass <= 1'b1;
            park_code <= '0;
            park_bit <= 3'd4;
            if (measured != Target && measured > freq_low) begin
              point_a <= 5'd0;
              freq_a <= freq_low;
              point_b <= ptrim;
              freq_b <= measured;
              state <= ParkTrim;
            end else begin
              state <= GainTrim;
            end
          end
        end

        ParkSettle: begin
          if (timer == 0) begin
            park <= 1'b0;
            timer <= AcquireCycles;
            state <= Acquire;
          end
        end

        Acquire: begin
          if (timer == 0) begin
            window_start <= 1'b1;
            window_long <= 1'b1;
            exact_tries <= '0;
            state <= ExactCount;
          end
        end

        ExactCount: begin
          if (window_done) begin
            if (window_count == ExactLong) begin
              if (ctrl_duty_override) begin
                window_start <= 1'b1;
                window_long <= 1'b1;
                confirm_second <= 1'b0;
                state <= Confirm;
              end else begin
                // a relock starts the trim from a code left by the last one, so the sensor needs
                // its settling before the first decision; after reset dtrim already holds the code
                duty_code <= DutyResetCode;
                duty_bit <= 3'd5;
                duty_round <= 1'b0;
                timer <= (dtrim == DutyResetCode) ? 8'd0 : DutySettleCycles;
                window_start <= 1'b1;
                window_long <= 1'b1;
                state <= DutySettle;
              end
            end else if (exact_tries != ExactTries - 2'd1) begin
              exact_tries <= exact_tries + 2'd1;
              window_start <= 1'b1;
              window_long <= 1'b1;
            end else begin
              failures <= failures + 2'd1;
              fail_attempt();
            end
          end
        end

        // duty trim: 16 decisions a step, then one decision with the code dithered over the
        // two nearest codes, which the held samples average to the half-code point; windows run
        // back to back meanwhile, and each must count exactly
        DutySettle: begin
          if (window_done && window_count != ExactLong) begin
            failures <= failures + 2'd1;
            fail_attempt();
          end else if (timer == 0) begin
            decisions <= '0;
            ones <= '0;
            state <= DutyDecide;
          end
        end

        DutyDecide: begin
          if (window_done && window_count != ExactLong) begin
            failures <= failures + 2'd1;
            fail_attempt();
          end else if (decisions != DutyDecisions) begin
            decisions <= decisions + 5'd1;
            ones <= ones + 5'(dcmp_sync);
          end else if (!duty_round) begin
            if (ones >= DutyDecisions / 2) duty_code[duty_bit] <= 1'b0;
            if (duty_bit == 0) begin
              duty_round <= 1'b1;
            end else begin
              duty_code[duty_bit - 3'd1] <= 1'b1;
              duty_bit <= duty_bit - 3'd1;
            end
            timer <= DutySettleCycles;
            state <= DutySettle;
          end else begin
            duty_round <= 1'b0;
            if (ones < DutyDecisions / 2 && duty_code != 6'd63) duty_code <= duty_code + 6'd1;
            if ((ones >= DutyDecisions / 2 && duty_code == 6'd0)
                || (ones < DutyDecisions / 2 && duty_code >= 6'd62) || duty_code == 6'd63) begin
              error_duty <= 1'b1;
              state <= Failed;
            end else begin
              // the window under way saw the last code change, so a fresh one confirms the lock
              window_start <= 1'b1;
              window_long <= 1'b1;
              confirm_second <= 1'b1;
              state <= Confirm;
            end
          end
        end

        Confirm: begin
          if (window_done) begin
            if (window_count != ExactLong) begin
              failures <= failures + 2'd1;
              fail_attempt();
            end else if (confirm_second) begin
              locked <= 1'b1;
              relocking <= 1'b0;
              if (lock_count != 8'd255) lock_count <= lock_count + 8'd1;
              failures <= '0;
              itrim_hold <= '0;
              seen_high <= 1'b0;
              seen_low <= 1'b0;
              window_start <= 1'b1;
              window_long <= 1'b1;
              state <= Locked;
            end else begin
              confirm_second <= 1'b1;
              window_start <= 1'b1;
              window_long <= 1'b1;
            end
          end
        end

        // band held; vctrl outside the window moves itrim by one code at most once a window. A step
        // down for wlo moves the ring by up to 3.8%, so further steps wait ItrimHoldWindows while its
        // ramp runs. Above vhi a code moves it about 0.22%, so steps up may follow every window while
        // whi persists, to keep up with drift.
        Locked: begin
          if (whi_sync) seen_high <= 1'b1;
          if (wlo_sync) seen_low <= 1'b1;
          if (window_done) begin
            seen_high <= 1'b0;
            seen_low <= 1'b0;
            if (itrim_hold != 0) itrim_hold <= itrim_hold - 3'd1;
            if (window_count != ExactLong) begin
              lose_lock();
            end else if (ctrl_track && itrim_hold == 0 && seen_high != seen_low) begin
              itrim_hold <= seen_high ? 3'd0 : ItrimHoldWindows;
              if (seen_high) itrim <= itrim + 5'd1;
              else itrim <= itrim - 5'd1;
              if ((seen_high && itrim == TopCode - 5'd1) || (seen_low && itrim == 5'd1)) begin
                lose_lock();
                itrim <= MidCode;
              end else begin
                window_start <= 1'b1;
                window_long <= 1'b1;
              end
            end else begin
              window_start <= 1'b1;
              window_long <= 1'b1;
            end
          end
        end

        Failed: begin
          park <= 1'b1;
          locked <= 1'b0;
        end

        default: state <= Idle;
      endcase

      // the next window of the duty trim
      if ((state == DutySettle || state == DutyDecide) && window_done && window_count == ExactLong) begin
        window_start <= 1'b1;
        window_long <= 1'b1;
      end

      // register writes, which override the sequence
      if (write_ctrl) begin
        ctrl_enable <= write_data[0];
        ctrl_ratio <= write_data[2:1];
        ctrl_track <= write_data[4];
        ctrl_band_override <= write_data[5];
        ctrl_gain_override <= write_data[6];
        ctrl_duty_override <= write_data[7];
      end
      if (write_status && write_data[7]) lol_sticky <= 1'b0;
      if (write_band) begin
        if (ctrl_band_override) begin
          band <= write_data[4:0];
          ptrim_written <= write_data[20:16];
          itrim <= write_data[28:24];
        end
        if (ctrl_gain_override) gtrim <= write_data[12:8];
      end
      if (write_dtrim && ctrl_duty_override) begin
        duty_code <= write_data[5:0];
        duty_round <= 1'b0;
      end
      if (write_lolcnt) begin
        lol_count <= '0;
        lock_count <= '0;
      end
      if (restart || (write_ctrl && !write_data[0])) begin
        state <= Idle;
        locked <= 1'b0;
        park <= 1'b1;
        ring_en <= 1'b0;
        error_band <= 1'b0;
        error_gain <= 1'b0;
        error_duty <= 1'b0;
        error_relock <= 1'b0;
        failures <= '0;
        relocking <= 1'b0;
        itrim <= MidCode;
        duty_round <= 1'b0;
      end
    end
  end

  // a failed attempt: the first relocks on the stored band with fresh window counts,
  // the second reruns the search, the third gives up
  task automatic fail_attempt();
    locked <= 1'b0;
    park <= 1'b1;
    duty_round <= 1'b0;
    itrim_recount <= 1'b0;
    case (failures)
      2'd0: begin
        ptrim <= 5'd0;
        neighbour_tried <= 1'b0;
        relocking <= 1'b1;
        timer <= EndSettleCycles;
        state <= LowSettle;
      end
      2'd1: begin
        relocking <= 1'b0;
        ptrim <= SearchCode;
        timer <= StartCycles;
        state <= RingStart;
      end
      default: begin
        error_relock <= 1'b1;
        state <= Failed;
      end
    endcase
  endtask

  // both window ends counted: the faster neighbour, an itrim step up, an error, or the park code
  task automatic high_end_done(input logic signed [15:0] high, input logic signed [15:0] low);
    itrim_recount <= 1'b0;
    if ((high < Target + EndMargin || upper_part(high, low)) && !neighbour_tried && band != 0) begin
      band <= band - 5'd1;
      neighbour_tried <= 1'b1;
      ptrim <= 5'd0;
      timer <= EndSettleCycles;
      state <= LowSettle;
    end else if (high < Target && band == 0 && itrim < TopCode - 5'd1 && !ctrl_band_override) begin
      itrim <= itrim + 5'd1;
      ptrim <= 5'd0;
      timer <= ItrimUpCycles;
      state <= LowSettle;
    end else if (high < Target && !ctrl_band_override) begin
      band_missed();
    end else if (high <= low) begin
      error_gain <= 1'b1;
      state <= Failed;
    end else if (ctrl_band_override) begin
      ptrim <= ptrim_written;
      state <= GainTrim;
    end else begin
      point_a <= 5'd0;
      point_b <= TopCode;
      freq_a <= low;
      freq_b <= high;
      park_code <= '0;
      park_bit <= 3'd4;
      refine_pass <= 1'b0;
      state <= ParkTrim;
    end
  endtask

  // the stored band no longer holds the target: a relock goes on to a search
  task automatic band_missed();
    if (relocking) begin
      failures <= 2'd2;
      fail_attempt();
    end else begin
      error_band <= 1'b1;
      state <= Failed;
    end
  endtask

  task automatic lose_lock();
    if (lol_count != 8'd255) lol_count <= lol_count + 8'd1;
    lol_sticky <= 1'b1;
    failures <= 2'd1;
    fail_attempt();
  endtask

  // read port
  logic [31:0] read_next;

  always_comb begin
    read_next = '0;
    case (address)
      AddressCtrl: read_next = {24'd0, ctrl_duty_override, ctrl_gain_override, ctrl_band_override,
                                ctrl_track, 1'b0, ctrl_ratio, ctrl_enable};
      AddressStatus: read_next = {19'd0, 5'(state), lol_sticky, bias_ready_sync, error_relock,
                                  error_duty, error_gain, error_band,
                                  error_band | error_gain | error_duty | error_relock, locked};
      AddressBand: read_next = {3'd0, itrim, 3'd0, ptrim, 3'd0, gtrim, 3'd0, band};
      AddressDtrim: read_next = {26'd0, duty_code};
      AddressLolcnt: read_next = {16'd0, lock_count, lol_count};
      default: read_next = '0;
    endcase
  end

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) read_data <= '0;
    else read_data <= read_next;
  end

endmodule
