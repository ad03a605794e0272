// Clock phases, tail calibration and conversion control of the lazmdac stage.
module lazmdac_ctrl (
  input  logic        clk4x,
  input  logic        pd,
  input  logic        mode,
  input  logic        sync,
  input  logic        cmp_hi,
  input  logic        cmp_lo,
  input  logic        settled,
  input  logic        sweep,
  output logic        ph1,
  output logic        cal,
  output logic        pol,
  output logic        strobe,
  output logic        en,
  output logic        msel,
  output logic [14:0] therm,
  output logic [1:0]  d,
  output logic [3:0]  code,
  output logic        done,
  output logic [15:0] obs
);

  localparam logic [3:0] WAKE_LAST   = 4'd15;  // 16 wake periods
  localparam logic [3:0] TEST_LAST   = 4'd7;   // 4 settling and 4 tested periods
  localparam logic [3:0] SEARCH_LAST = 4'd3;   // 4 binary steps, then the margin test
  localparam logic [3:0] TOP_CODE    = 4'd15;

  typedef enum logic [2:0] {
    IDLE,
    WAKE,
    TEST,
    RUN,
    HALT
  } state_t;

  // RESET AND MODE SYNCHRONISERS
  logic release_meta;
  logic mode_meta;

  always_ff @(posedge clk4x or posedge pd) begin
    if (pd) begin
      release_meta <= 1'b0;
      en           <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      en           <= release_meta;
    end
  end

  // PHASE SYNC
  // sync takes the same two registers as the pd release, so a sync sampled on the first edge after pd
  // falls starts tick 0 where the free-running count would, and moves no phase.
  logic sync_meta;
  logic sync_seen;
  logic sync_last;
  logic sync_rise;

  always_ff @(posedge clk4x or posedge pd) begin
    if (pd) begin
      sync_meta <= 1'b0;
      sync_seen <= 1'b0;
      sync_last <= 1'b0;
    end else begin
      sync_meta <= sync;
      sync_seen <= sync_meta;
      sync_last <= sync_seen;
    end
  end

  assign sync_rise = sync_seen & ~sync_last;

  // The mode synchroniser is released by pd directly, so msel is valid at the
  // first sequencer edge and a start in the monitor mode costs no restart.
  always_ff @(posedge clk4x or posedge pd) begin
    if (pd) begin
      mode_meta <= 1'b0;
      msel      <= 1'b0;
    end else begin
      mode_meta <= mode;
      msel      <= mode_meta;
    end
  end

  // SEQUENCER STATE
  state_t      state, state_next;
  logic [1:0]  phase, phase_next;
  logic [3:0]  period, period_next;
  logic [3:0]  step, step_next;
  logic [3:0]  tail, tail_next;
  logic [3:0]  low, low_next;
  logic [3:0]  high, high_next;
  logic [3:0]  result, result_next;
  logic [3:0]  code_next;
  logic [15:0] pass_map, pass_map_next;
  logic        passing, passing_next;
  logic        result_passed, result_passed_next;
  logic        sweeping, sweeping_next;
  logic        mode_used, mode_used_next;
  logic        done_next;

  logic       period_end;
  logic       phase_moves;
  logic       tested;
  logic       test_pass;
  logic [3:0] next_low;
  logic [3:0] next_high;
  logic [3:0] midpoint;

  assign period_end  = (phase == 2'd3);
  assign phase_moves = sync_rise && (phase != 2'd3);
  assign tested     = (state == TEST) && period[2];

  // settled has been latched for a whole tick when it is sampled, so it feeds
  // the decision directly and the next code starts on the period boundary.
  assign test_pass = passing & settled;

  assign next_low  = test_pass ? low : tail + 4'd1;
  assign next_high = test_pass ? tail : high;
  assign midpoint  = next_low + ((next_high - next_low) >> 1);

  always_comb begin
    state_next         = state;
    phase_next         = phase + 2'd1;
    period_next        = period;
    step_next          = step;
    tail_next          = tail;
    low_next           = low;
    high_next          = high;
    result_next        = result;
    result_passed_next = result_passed;
    pass_map_next      = pass_map;
    passing_next       = passing;
    sweeping_next      = sweeping;
    mode_used_next     = mode_used;
    code_next          = code;
    done_next          = done;

    // A halted stage holds ph1 and converts nothing, so sync leaves it halted
    if (state == IDLE || msel != mode_used || (phase_moves && state != HALT)) begin
      // Start after release, on a mode change, or on a sync that moves the phase
      state_next         = WAKE;
      phase_next         = 2'd0;
      period_next        = 4'd0;
      step_next          = 4'd0;
      tail_next          = TOP_CODE;
      low_next           = 4'd0;
      high_next          = TOP_CODE;
      result_next        = 4'd0;
      result_passed_next = 1'b0;
      pass_map_next      = 16'd0;
      passing_next       = 1'b1;
      sweeping_next      = sweep;
      mode_used_next     = msel;
      code_next          = 4'd0;
      done_next          = 1'b0;
    end else if (period_end) begin
      case (state)
        WAKE: begin
          period_next = period + 4'd1;
          if (period == WAKE_LAST) begin
            state_next  = TEST;
            period_next = 4'd0;
            tail_next   = sweeping ? 4'd0 : 4'd7;
          end
        end

        TEST: begin
          period_next = period + 4'd1;
          if (tested)
            passing_next = test_pass;

          if (period == TEST_LAST) begin
            period_next         = 4'd0;
            passing_next        = 1'b1;
            step_next           = step + 4'd1;
            pass_map_next[tail] = test_pass;

            if (sweeping) begin
              // Exhaustive sweep
              tail_next = tail + 4'd1;
              if (tail == TOP_CODE)
                state_next = HALT;
            end else if (step <= SEARCH_LAST) begin
              // Binary search
              low_next           = next_low;
              high_next          = next_high;
              result_passed_next = result_passed | test_pass;
              tail_next          = midpoint;
              if (step == SEARCH_LAST) begin
                result_next = next_low;
                tail_next   = (next_low == TOP_CODE) ? TOP_CODE : next_low + 4'd1;
              end
            end else begin
              // Margin code, or the search result if the margin code fails
              if (test_pass) begin
                code_next  = tail;
                done_next  = 1'b1;
                state_next = RUN;
              end else if (result_passed) begin
                code_next  = result;
                done_next  = 1'b1;
                state_next = RUN;
              end else begin
                state_next = HALT;
              end
            end
          end
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk4x or negedge en) begin
    if (!en) begin
      state         <= IDLE;
      phase         <= 2'd0;
      period        <= 4'd0;
      step          <= 4'd0;
      tail          <= 4'd0;
      low           <= 4'd0;
      high          <= 4'd0;
      result        <= 4'd0;
      result_passed <= 1'b0;
      pass_map      <= 16'd0;
      passing       <= 1'b0;
      sweeping      <= 1'b0;
      mode_used     <= 1'b0;
    end else begin
      state         <= state_next;
      phase         <= phase_next;
      period        <= period_next;
      step          <= step_next;
      tail          <= tail_next;
      low           <= low_next;
      high          <= high_next;
      result        <= result_next;
      result_passed <= result_passed_next;
      pass_map      <= pass_map_next;
      passing       <= passing_next;
      sweeping      <= sweeping_next;
      mode_used     <= mode_used_next;
    end
  end

  // REGISTERED OUTPUTS
  logic       tested_next;
  logic [3:0] bias_next;
  logic [1:0] decision;

  assign tested_next = (state_next == TEST) && period_next[2];

  always_comb begin
    case (state_next)
      WAKE:    bias_next = TOP_CODE;
      TEST:    bias_next = tail_next;
      RUN:     bias_next = code_next;
      default: bias_next = 4'd0;
    endcase
  end

  always_comb begin
    case ({cmp_hi, cmp_lo})
      2'b10:   decision = 2'b10;
      2'b01:   decision = 2'b00;
      default: decision = 2'b01;
    endcase
  end

  always_ff @(posedge clk4x or negedge en) begin
    if (!en) begin
      ph1    <= 1'b0;
      cal    <= 1'b0;
      pol    <= 1'b0;
      strobe <= 1'b0;
      therm  <= 15'd0;
      d      <= 2'b01;
      code   <= 4'd0;
      done   <= 1'b0;
      obs    <= 16'd0;
    end else begin
      ph1    <= (state_next == HALT) || !phase_next[1];
      cal    <= tested_next;
      pol    <= tested_next && !period_next[0];
      strobe <= tested_next && (phase_next == 2'd3);
      for (int k = 0; k < 15; k++)
        therm[k] <= (bias_next > 4'(k));
      if (!done_next)
        d <= 2'b01;
      else if (phase_next == 2'd3)
        d <= decision;
      code   <= code_next;
      done   <= done_next;
      obs    <= sweep ? pass_map_next : {12'd0, result_next};
    end
  end

endmodule
