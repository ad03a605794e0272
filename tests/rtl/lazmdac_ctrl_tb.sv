// Self-checking testbench of the lazmdac controller against pass maps.
`timescale 1ns/1ps

module lazmdac_ctrl_tb;

  localparam int MAX_PERIODS = 160;
  localparam int RUN         = 1;
  localparam int HALT        = 2;

  // DEVICE UNDER TEST
  logic        clk4x   = 1'b0;
  logic        pd      = 1'b1;
  logic        mode    = 1'b0;
  logic        sync    = 1'b0;
  logic        cmp_hi  = 1'b0;
  logic        cmp_lo  = 1'b0;
  logic        settled = 1'b0;
  logic        sweep   = 1'b0;
  logic        ph1;
  logic        cal;
  logic        pol;
  logic        strobe;
  logic        en;
  logic        msel;
  logic [14:0] therm;
  logic [1:0]  d;
  logic [3:0]  code;
  logic        done;
  logic [15:0] obs;

  lazmdac_ctrl dut (.*);

  // The d_cosim wrapper runs beside it and must carry the same bits
  logic [1:0]  nibble = 2'd0;
  logic [31:0] packed_out;

  lazmdac_cosim wrapper (
    .in  ({sync, clk4x, pd, mode, cmp_hi, cmp_lo, settled, sweep, nibble}),
    .out (packed_out)
  );

  // NEIGHBOURING STAGE
  // A second controller on the same clock and pd, whose sync comes two ticks after this one's
  logic        sync_next_stage = 1'b0;
  logic        ph1_next_stage;
  logic        done_next_stage;

  lazmdac_ctrl next_stage (
    .clk4x (clk4x), .pd (pd), .mode (mode), .sync (sync_next_stage), .cmp_hi (1'b0), .cmp_lo (1'b0),
    .settled (1'b1), .sweep (1'b0), .ph1 (ph1_next_stage), .cal (), .pol (), .strobe (), .en (), .msel (),
    .therm (), .d (), .code (), .done (done_next_stage), .obs ()
  );

  // CLOCK
  real tick = 6.25;

  initial forever #(tick / 2.0) clk4x = ~clk4x;

  // PASS MAPS AND EXPECTED SEQUENCE
  logic [15:0] pass_map [4];  // one map for each tested cycle of a code

  int plan_length;
  int plan_bias [MAX_PERIODS];
  bit plan_cal  [MAX_PERIODS];
  bit plan_pol  [MAX_PERIODS];
  int plan_obs  [MAX_PERIODS];
  int final_kind;
  int final_code;
  int final_obs;

  function automatic bit code_passes(input int c);
    return pass_map[0][c] & pass_map[1][c] & pass_map[2][c] & pass_map[3][c];
  endfunction

  function automatic int therm_code(input logic [14:0] t);
    int c;
    c = 0;
    for (int k = 0; k < 15; k++)
      if (t[k] === 1'b1)
        c = k + 1;
    for (int k = 0; k < 15; k++)
      if (t[k] !== (k < c))
        return -1;
    return c;
  endfunction

  function automatic logic [14:0] therm_of(input int c);
    logic [14:0] t;
    for (int k = 0; k < 15; k++)
      t[k] = (k < c);
    return t;
  endfunction

  task automatic add_period(input int bias, input bit cal_bit, input bit pol_bit, input int obs_value);
    plan_bias[plan_length] = bias;
    plan_cal[plan_length]  = cal_bit;
    plan_pol[plan_length]  = pol_bit;
    plan_obs[plan_length]  = obs_value;
    plan_length++;
  endtask

  task automatic add_test(input int c, input int obs_value);
    for (int i = 0; i < 4; i++)
      add_period(c, 1'b0, 1'b0, obs_value);
    for (int i = 0; i < 4; i++)
      add_period(c, 1'b1, (i % 2) == 0, obs_value);
  endtask

  // Independent model of the search, period by period
  task automatic build_plan(input bit sweep_mode);
    int          low, high, middle, result, margin;
    bit          any_pass;
    logic [15:0] seen;

    plan_length = 0;
    for (int i = 0; i < 16; i++)
      add_period(15, 1'b0, 1'b0, 0);

    if (sweep_mode) begin
      seen = 16'd0;
      for (int c = 0; c < 16; c++) begin
        add_test(c, seen);
        seen[c] = code_passes(c);
      end
      final_kind = HALT;
      final_code = 0;
      final_obs  = seen;
    end else begin
      low      = 0;
      high     = 15;
      any_pass = 1'b0;
      for (int s = 0; s < 4; s++) begin
        middle = (low + high) / 2;
        add_test(middle, 0);
        if (code_passes(middle)) begin
          high     = middle;
          any_pass = 1'b1;
        end else begin
          low = middle + 1;
        end
      end
      result = low;
      margin = (result < 15) ? result + 1 : 15;
      add_test(margin, result);
      final_obs = result;
      if (code_passes(margin)) begin
        final_kind = RUN;
        final_code = margin;
      end else if (any_pass) begin
        final_kind = RUN;
        final_code = result;
      end else begin
        final_kind = HALT;
        final_code = 0;
      end
    end
  endtask

  // SCOREBOARD
  int  seed          = 20240611;
  int  case_errors;
  int  edge_count    = 0;
  bit  in_reset      = 1'b1;
  int  release_edge  = 0;
  int  start_edge    = 0;
  int  pending_start = -1;
  bit  mode_meta_model;
  bit  msel_model;
  logic [1:0] d_model;
  int  strobe_index;
  bit  cycle_pass;
  bit  tested_ok [16];
  real start_time;
  real cal_clocks;
  bit  done_seen;

  task automatic report(input string message);
    case_errors++;
    if (case_errors <= 10)
      $display("  error at %0.3f ns: %s", $realtime, message);
  endtask

  function automatic logic [1:0] decision_of(input logic high, input logic low);
    if (high && !low)
      return 2'b10;
    if (low && !high)
      return 2'b00;
    return 2'b01;
  endfunction

  always @(posedge clk4x) begin : monitor
    int          n, p, t, kind, bias, obs_value;
    bit          cal_bit, pol_bit;
    logic [1:0]  cmp_pair;
    logic        mode_now;
    logic [31:0] expected_packed;
    logic [14:0] expected_therm;
    logic [15:0] expected_obs;
    logic [14:0] reversed;

    edge_count++;
    cmp_pair = {cmp_hi, cmp_lo};
    mode_now = mode;

    if (!in_reset) begin
      msel_model      = mode_meta_model;
      mode_meta_model = mode_now;
    end
    if (edge_count == pending_start) begin
      start_edge    = pending_start;
      pending_start = -1;
      strobe_index  = 0;
      for (int c = 0; c < 16; c++)
        tested_ok[c] = 1'b0;
    end

    #0.2;
    if (in_reset) begin
      if ({ph1, cal, pol, strobe, en, msel, therm, d, code, done, obs} !== {6'b0, 15'd0, 2'b01, 4'd0, 1'b0, 16'd0})
        report("outputs not at their reset values during power-down");
    end else begin
      if (en !== (edge_count >= release_edge + 2))
        report($sformatf("en = %b", en));
      if (msel !== msel_model)
        report($sformatf("msel = %b, expected %b", msel, msel_model));

      n = edge_count - start_edge;
      if (n < 0) begin
        if ({ph1, cal, pol, strobe, therm, d, code, done, obs} !== {4'b0, 15'd0, 2'b01, 4'd0, 1'b0, 16'd0})
          report("outputs not idle between release and start");
        d_model = 2'b01;
      end else begin
        p = n / 4;
        t = n % 4;
        if (p < plan_length) begin
          kind      = 0;
          bias      = plan_bias[p];
          cal_bit   = plan_cal[p];
          pol_bit   = plan_pol[p];
          obs_value = plan_obs[p];
        end else begin
          kind      = final_kind;
          bias      = (final_kind == RUN) ? final_code : 0;
          cal_bit   = 1'b0;
          pol_bit   = 1'b0;
          obs_value = final_obs;
        end

        if (kind != RUN)
          d_model = 2'b01;
        else if (t == 3)
          d_model = decision_of(cmp_pair[1], cmp_pair[0]);

        expected_therm = therm_of(bias);
        expected_obs   = obs_value;
        if (ph1 !== ((kind == HALT) || (t < 2)))
          report($sformatf("ph1 = %b in period %0d tick %0d", ph1, p, t));
        if (cal !== cal_bit)
          report($sformatf("cal = %b in period %0d tick %0d", cal, p, t));
        if (pol !== pol_bit)
          report($sformatf("pol = %b in period %0d tick %0d", pol, p, t));
        if (strobe !== (cal_bit && t == 3))
          report($sformatf("strobe = %b in period %0d tick %0d", strobe, p, t));
        if (therm !== expected_therm)
          report($sformatf("therm code %0d, expected %0d in period %0d", therm_code(therm), bias, p));
        if (done !== (kind == RUN))
          report($sformatf("done = %b in period %0d", done, p));
        if (code !== ((kind == RUN) ? 4'(final_code) : 4'd0))
          report($sformatf("code = %0d in period %0d", code, p));
        if (d !== d_model)
          report($sformatf("d = %b, expected %b in period %0d tick %0d", d, d_model, p, t));
        if (obs !== expected_obs)
          report($sformatf("obs = %h, expected %h in period %0d", obs, expected_obs, p));
      end
    end

    for (int k = 0; k < 15; k++)
      reversed[14 - k] = ~therm[k];
    expected_packed = {ph1, cal, pol, strobe, en, msel, reversed, d, code, done, obs[4 * nibble +: 4]};
    if (packed_out !== expected_packed)
      report($sformatf("wrapper out = %h, expected %h", packed_out, expected_packed));
  end

  // SENSE COMPARATOR MODEL
  // The answer is wrong for the first nanosecond after the strobe, so a
  // sample taken too early shows up as a failure.
  always @(posedge strobe) begin : sense
    int c;
    bit answer;
    #0.1;
    c = therm_code(therm);
    if (c < 0) begin
      report("therm is not a thermometer code at the strobe");
      c = 0;
    end
    answer  = pass_map[strobe_index % 4][c];
    settled = !answer;
    if (strobe_index % 4 == 0)
      cycle_pass = answer;
    else
      cycle_pass = cycle_pass & answer;
    if (strobe_index % 4 == 3)
      tested_ok[c] = cycle_pass;
    strobe_index++;
    #0.9;
    settled = answer;
  end

  // SUB-ADC MODEL
  // The latches change only in phi1, so d must be taken in phi2.
  always @(ph1) begin
    #1.0;
    cmp_hi = $random(seed);
    cmp_lo = $random(seed);
  end

  always @(posedge clk4x) begin
    #1.0;
    nibble = $random(seed);
  end

  // CALIBRATION TIME AND THE INVARIANT
  always @(posedge done) begin
    #0.1;
    done_seen  = 1'b1;
    cal_clocks = ($realtime - start_time) / (4.0 * tick);
    if (!tested_ok[code])
      report($sformatf("done with code %0d, which did not pass four tested cycles", code));
  end

  // CASE HELPERS
  int cases_passed   = 0;
  int cases_failed   = 0;
  bit bench_complete = 1'b0;

  task automatic after_edges(input int count);
    repeat (count) @(posedge clk4x);
    #(1.0 + ($unsigned($random(seed)) % 1000) * (tick - 2.0) / 1000.0);
  endtask

  task automatic set_maps(input logic [15:0] m0, input logic [15:0] m1, input logic [15:0] m2, input logic [15:0] m3);
    pass_map[0] = m0;
    pass_map[1] = m1;
    pass_map[2] = m2;
    pass_map[3] = m3;
  endtask

  task automatic power_down;
    pd = 1'b1;
    in_reset = 1'b1;
    mode_meta_model = 1'b0;
    msel_model = 1'b0;
    #0.1;
    if ({ph1, cal, pol, strobe, en, msel, therm, d, code, done, obs} !== {6'b0, 15'd0, 2'b01, 4'd0, 1'b0, 16'd0})
      report("pd did not reset the outputs at once");
  endtask

  task automatic release_power_down(input bit sweep_mode);
    sweep = sweep_mode;
    build_plan(sweep_mode);
    done_seen     = 1'b0;
    cal_clocks    = 0.0;
    pd            = 1'b0;
    in_reset      = 1'b0;
    start_time    = $realtime;
    start_edge    = 32'h3fff_ffff;
    release_edge  = edge_count;
    pending_start = edge_count + 3;
    // sync on the first edge after the release moves no phase
    sync = 1'b1;
    @(posedge clk4x);
    #1.0;
    sync = 1'b0;
  endtask

  // A one-period sync pulse sampled on the next edge; tick 0 is loaded two edges after it. Returns
  // whether the phase moved, in which case the calibration restarts from that edge.
  task automatic send_sync(output bit moved);
    int sampled, load;
    @(posedge clk4x);
    #1.0;
    sync = 1'b1;
    sampled = edge_count + 1;
    load    = sampled + 2;
    moved   = ((load - start_edge) % 4) != 0;
    if (moved) begin
      start_time    = $realtime;
      pending_start = load;
      done_seen     = 1'b0;
      cal_clocks    = 0.0;
    end
    @(posedge clk4x);
    #1.0;
    sync = 1'b0;
  endtask

  // A sync that lands on the given tick of period 20, the first tested period of the first code
  task automatic sync_in_test(input string name, input int landing);
    bit moved;
    after_edges(1);
    power_down;
    after_edges(3);
    set_maps(threshold(6), threshold(6), threshold(6), threshold(6));
    mode = 1'b0;
    tick = 6.25;
    release_power_down(1'b0);
    wait (edge_count == start_edge + 4 * 20 + landing - 4);
    #1.0;
    send_sync(moved);
    if (moved != (landing != 0))
      report($sformatf("a sync landing on tick %0d did not act as expected", landing));
    finish_case(name, 1'b1, 6, 7);
  endtask

  // The two sync edges still run the old sequence; the new plan is built
  // after them, before the restart edge.
  task automatic change_mode(input bit new_mode, input real new_tick,
                             input logic [15:0] m0, input logic [15:0] m1,
                             input logic [15:0] m2, input logic [15:0] m3);
    mode          = new_mode;
    tick          = new_tick;
    start_time    = $realtime;
    pending_start = edge_count + 3;
    repeat (2) @(posedge clk4x);
    #0.5;
    set_maps(m0, m1, m2, m3);
    build_plan(sweep);
    done_seen  = 1'b0;
    cal_clocks = 0.0;
  endtask

  task automatic finish_case(input string name, input bit expect_done, input int expect_result,
                             input int expect_code);
    string outcome;
    after_edges(4 * (plan_length + 6));
    if (done !== expect_done)
      report($sformatf("done = %b, expected %b", done, expect_done));
    if (expect_done && code !== 4'(expect_code))
      report($sformatf("code = %0d, expected %0d", code, expect_code));
    if (!sweep && obs !== 16'(expect_result))
      report($sformatf("search result %0d, expected %0d", obs, expect_result));
    if (sweep && obs !== 16'(expect_result))
      report($sformatf("pass map %h, expected %h", obs, expect_result));
    if (expect_done && (!done_seen || cal_clocks > 64.0))
      report($sformatf("cal_clocks = %0.2f", cal_clocks));
    if (!expect_done && done_seen)
      report("done rose");
    outcome = (case_errors == 0) ? "ok" : "FAILED";
    if (expect_done)
      $display("case %-24s result %2d  code %2d  cal_clocks %5.2f  %s", name, obs, code, cal_clocks, outcome);
    else
      $display("case %-24s obs %h  no done  %s", name, obs, outcome);
    if (case_errors == 0)
      cases_passed++;
    else
      cases_failed++;
    case_errors = 0;
  endtask

  task automatic search_case(input string name, input logic [15:0] m0, input logic [15:0] m1,
                             input logic [15:0] m2, input logic [15:0] m3, input bit expect_done,
                             input int expect_result, input int expect_code);
    after_edges(1);
    power_down;
    after_edges(3);
    set_maps(m0, m1, m2, m3);
    mode = 1'b0;
    tick = 6.25;
    release_power_down(1'b0);
    finish_case(name, expect_done, expect_result, expect_code);
  endtask

  function automatic logic [15:0] threshold(input int k);
    return 16'hffff << k;
  endfunction

  // CASES
  initial begin : cases
    logic [15:0] map;
    string       name;

    case_errors = 0;
    after_edges(2);

    search_case("all fail", 16'h0000, 16'h0000, 16'h0000, 16'h0000, 1'b0, 15, 0);
    search_case("only 15 passes", 16'h8000, 16'h8000, 16'h8000, 16'h8000, 1'b1, 15, 15);
    search_case("all pass", 16'hffff, 16'hffff, 16'hffff, 16'hffff, 1'b1, 0, 1);
    for (int k = 0; k < 16; k++) begin
      map  = threshold(k);
      name = $sformatf("threshold %0d", k);
      search_case(name, map, map, map, map, 1'b1, k, (k < 15) ? k + 1 : 15);
    end

    map = threshold(5) & ~16'h0040;
    search_case("hole above result", map, map, map, map, 1'b1, 5, 5);
    map = threshold(6) & ~16'h0080;
    search_case("hole below result", map, map, map, map, 1'b1, 8, 9);
    search_case("only 0 passes", 16'h0001, 16'h0001, 16'h0001, 16'h0001, 1'b0, 15, 0);
    search_case("negative steps slower", threshold(4), threshold(9), threshold(4), threshold(9), 1'b1, 9, 10);
    search_case("first cycle of 11 fails", threshold(9) & ~16'h0800, threshold(9), threshold(9), threshold(9),
                1'b1, 12, 13);
    search_case("second cycle of 3 fails", threshold(2), threshold(2) & ~16'h0008, threshold(2), threshold(2),
                1'b1, 4, 5);
    search_case("third cycle of 7 fails", threshold(3), threshold(3), threshold(3) & ~16'h0080, threshold(3),
                1'b1, 8, 9);
    search_case("last cycle of 6 fails", threshold(5), threshold(5), threshold(5), threshold(5) & ~16'h0040,
                1'b1, 5, 5);

    // Sweep
    after_edges(1);
    power_down;
    after_edges(3);
    map = threshold(6) & ~16'h0080;
    set_maps(map, map, map & ~16'h1000, map & ~16'h4000);
    release_power_down(1'b1);
    finish_case("sweep", 1'b0, map & ~16'h5000, 0);

    after_edges(1);
    power_down;
    after_edges(3);
    set_maps(16'h0000, 16'h0000, 16'h0000, 16'h0000);
    release_power_down(1'b1);
    finish_case("sweep all fail", 1'b0, 16'h0000, 0);
    sweep = 1'b0;

    // Mode changes
    search_case("before mode change", threshold(7), threshold(7), threshold(7), threshold(7), 1'b1, 7, 8);
    after_edges(10);
    change_mode(1'b1, 100.0, threshold(3), threshold(3), threshold(3), threshold(3));
    finish_case("mode change to monitor", 1'b1, 3, 4);
    after_edges(10);
    change_mode(1'b0, 6.25, threshold(12), threshold(12), threshold(12), threshold(12));
    after_edges(4 * 30 + 1);
    change_mode(1'b1, 100.0, threshold(5), threshold(5), threshold(5), threshold(5));
    finish_case("mode change in search", 1'b1, 5, 6);

    // Power-down in the middle of a search, then a clean start
    after_edges(1);
    power_down;
    after_edges(3);
    set_maps(threshold(2), threshold(2), threshold(2), threshold(2));
    release_power_down(1'b0);
    after_edges(4 * 37 + 2);
    power_down;
    after_edges(5);
    set_maps(threshold(10), threshold(10), threshold(10), threshold(10));
    release_power_down(1'b0);
    finish_case("pd in search", 1'b1, 10, 11);

    // Sync landing on each tick of a tested period
    for (int k = 0; k < 4; k++)
      sync_in_test($sformatf("sync on tick %0d of a test", k), k);

    // Sync after done: on tick 0 nothing changes, two ticks off the calibration restarts
    search_case("before sync after done", threshold(4), threshold(4), threshold(4), threshold(4), 1'b1, 4, 5);
    begin : after_done
      bit moved;
      wait ((edge_count - start_edge) % 4 == 0);
      send_sync(moved);
      if (moved)
        report("a sync landing on tick 0 after done moved the phase");
      after_edges(8);
      if (done !== 1'b1)
        report("done fell after a sync that moved no phase");
      wait ((edge_count - start_edge) % 4 == 2);
      send_sync(moved);
      if (!moved)
        report("a sync two ticks off after done did not move the phase");
      after_edges(4);
      if (done !== 1'b0)
        report("done stayed high after a sync that moved the phase");
    end
    finish_case("sync after done", 1'b1, 4, 5);

    // Neighbouring stages: syncs two ticks apart put them in opposite phases
    begin : neighbours
      bit moved;
      int overlap;
      after_edges(1);
      power_down;
      after_edges(3);
      set_maps(threshold(5), threshold(5), threshold(5), threshold(5));
      release_power_down(1'b0);
      after_edges(1);
      sync_next_stage = 1'b1;
      @(posedge clk4x);
      #1.0;
      sync_next_stage = 1'b0;
      after_edges(4);
      overlap = 0;
      repeat (4 * 50) begin
        @(posedge clk4x);
        #0.5;
        if (ph1 === ph1_next_stage)
          overlap++;
      end
      if (overlap != 0)
        report($sformatf("the two stages were in the same phase on %0d ticks", overlap));
    end
    finish_case("neighbours two ticks apart", 1'b1, 5, 6);
    if (done_next_stage !== 1'b1)
      $display("  note: the neighbouring controller did not calibrate");

    // Start in the monitor mode
    after_edges(1);
    power_down;
    mode = 1'b1;
    tick = 100.0;
    after_edges(3);
    set_maps(threshold(1), threshold(1), threshold(1), threshold(1));
    release_power_down(1'b0);
    finish_case("start in monitor mode", 1'b1, 1, 2);

    bench_complete = 1'b1;
    if (cases_failed != 0)
      $fatal(1, "controller bench failed");
    $finish(0);
  end

  // A bench that stops early counts as one more failure
  final
    $display("%0d passed, %0d failed", cases_passed, cases_failed + !bench_complete);

endmodule
