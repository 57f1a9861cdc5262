`timescale 1ps / 1fs

module tb_loss;

  `include "tb_common.svh"
  `include "tb_core_harness.svh"

  // decisions given so far, +1 late and -1 early
  int decisions [$];

  function automatic int last_sum(int window);
    int sum = 0;
    for (int n = decisions.size() - window; n < decisions.size(); n++) if (n >= 0) sum += decisions[n];
    return sum;
  endfunction

  task automatic decide(logic decision);
    step(decision);
    decisions.push_back(decision ? -1 : 1);
  endtask

  task automatic alternate(int count);
    for (int n = 0; n < count; n++) decide(decisions.size() % 2 == 1);
  endtask

  // div4_clk period for a given count in 64 reference cycles
  function automatic real period_for(int count);
    return 64.0 * RefPeriodPs / real'(count);
  endfunction

  task automatic track_start(int preset_lsb);
    set_defaults();
    cfg.start_state = StateTrack;
    cfg.start_gear = 3'd5;
    cfg.start_word = 16'(preset_lsb);
    cfg.lock_window = 7'd16;
    cfg.lock_threshold = 7'd4;
    cfg.gear_min_cycles = 8'd8;
    dco_model = 1'b0;
    div4_period_ps = 800.0;
    decisions.delete();
    start_core();
  endtask

  // the monitor trips on the first window that is off by more than 2 counts
  task automatic monitor_case(int offset, bit relock);
    string name = $sformatf("monitor %0d counts off, auto-relock %0d", offset, relock);
    int left = -1;
    logic [4:0] band_before;
    track_start(32 * 1024);
    cfg.auto_relock = relock;
    div4_period_ps = period_for(320 + offset);
    for (int n = 1; n <= 140 && left < 0; n++) begin
      alternate(1);
      if (state != StateTrack) left = n;
    end
    if (offset > 2 || offset < -2) begin
      check_equal({name, ": left TRACK on the edge closing the first window"}, left, 68);
      check_equal({name, ": window count"}, monitor_count, 320 + offset);
      check_equal({name, ": next state"}, state, relock ? StateSearch : StateParked);
      check_equal({name, ": lock low"}, lock, 0);
      if (!relock) begin
        band_before = band;
        wait_edges(100);
        check_equal({name, ": still parked"}, state, StateParked);
        check_equal({name, ": band held"}, band, band_before);
        check_equal({name, ": cal_fail low"}, cal_fail, 0);
        search_restart = 1'b1;
        wait_edges(1);
        search_restart = 1'b0;
        check_equal({name, ": SEARCH after a register write"}, state, StateSearch);
      end
    end else begin
      check_equal({name, ": stayed in TRACK"}, left, -1);
      check_equal({name, ": window count"}, monitor_count, 320 + offset);
      check_equal({name, ": lock high"}, lock, 1);
    end
  endtask

  // in ACQUIRE the monitor is armed from gear 3; gears 1 and 2 are held
  // here by a minimum count out of reach
  task automatic monitor_gear_case(logic [2:0] start_gear, bit expect_loss);
    string name = $sformatf("monitor 5 counts off in ACQUIRE gear %0d", start_gear);
    int left = -1;
    set_defaults();
    cfg.start_state = StateAcquire;
    cfg.start_gear = start_gear;
    cfg.gear_min_cycles = 8'd255;
    dco_model = 1'b0;
    div4_period_ps = period_for(325);
    decisions.delete();
    start_core();
    for (int n = 1; n <= 200 && left < 0; n++) begin
      alternate(1);
      if (state != StateAcquire) left = n;
    end
    if (expect_loss) begin
      check_equal({name, ": left ACQUIRE on the edge closing the first window"}, left, 68);
      check_equal({name, ": SEARCH"}, state, StateSearch);
    end else begin
      check_equal({name, ": stayed in ACQUIRE"}, left, -1);
      check_equal({name, ": no window counted"}, monitor_count, 0);
    end
  endtask

  // the integer part sits at an end for 64 edges; the loss threshold is
  // set out of reach so that only the end rule acts
  task automatic end_case(string name, int preset_lsb, logic toward_early, bit relock);
    int first_end = 0;
    int left = 0;
    track_start(preset_lsb);
    cfg.auto_relock = relock;
    cfg.loss_threshold = 7'd127;
    cfg.deskew_en = 1'b1;
    alternate(20);
    check_equal({name, ": lock before"}, lock, 1);
    check_equal({name, ": deskew run before"}, deskew_run, 1);
    for (int n = 1; n <= 300 && left == 0; n++) begin
      decide(toward_early);
      if (first_end == 0 && (fine_int == 0 || fine_int == 63)) first_end = n;
      if (state != StateTrack) left = n;
    end
    check({name, ": reached the end"}, first_end > 0);
    check_equal({name, ": edges at the end before the loss"}, left - first_end, 65);
    check_equal({name, ": next state"}, state, relock ? StateSearch : StateParked);
    check_equal({name, ": lock dropped"}, lock, 0);
    check_equal({name, ": deskew run low"}, deskew_run, 0);
  endtask

  // a run of one-sided decisions in TRACK: back to gear 3 with lock held,
  // climbing again once centred; gear 3 still obeys the monitor
  task automatic fallback_case(string name, logic toward_early);
    int fallback_edge = 0;
    int expected_edge = 0;
    int gear_at_loss = 0;
    int left = 0;
    track_start(32 * 1024);
    cfg.loss_threshold = 7'd8;
    alternate(24);
    check_equal({name, ": lock before"}, lock, 1);
    for (int n = 1; n <= 30 && fallback_edge == 0; n++) begin
      int sum = last_sum(16);
      if (expected_edge == 0 && (sum > 8 || sum < -8)) expected_edge = n;
      decide(toward_early);
      if (gear == 3) fallback_edge = n;
    end
    check_equal({name, ": fallback on the first edge beyond the threshold"}, fallback_edge, expected_edge);
    check_equal({name, ": state TRACK"}, state, StateTrack);
    check_equal({name, ": lock held"}, lock, 1);
    alternate(40);
    check_equal({name, ": back in gear 5"}, gear, 5);
    check_equal({name, ": lock held through the climb"}, lock, 1);
    for (int n = 1; n <= 30 && fallback_edge != 0; n++) begin
      decide(toward_early);
      if (gear == 3) fallback_edge = 0;
    end
    check_equal({name, ": in gear 3 again"}, gear, 3);
    // held in gear 3 while the monitor window runs
    cfg.gear_min_cycles = 8'd255;
    div4_period_ps = period_for(324);
    for (int n = 1; n <= 140 && left == 0; n++) begin
      gear_at_loss = int'(gear);
      alternate(1);
      if (state != StateTrack) left = n;
    end
    check({name, ": monitor acted"}, left > 0);
    check_equal({name, ": gear when the monitor acted"}, gear_at_loss, 3);
    check_equal({name, ": SEARCH"}, state, StateSearch);
    check_equal({name, ": lock dropped"}, lock, 0);
  endtask

  // a slipping phase in gear 5: runs of equal decisions, then alternation.
  // The expected flag follows the lock rule with the window counted from the
  // last decision of a run longer than the step's run limit.
  task automatic slip_case(logic [1:0] kp_select, int run_length, int runs);
    string name = $sformatf("step code %0d, runs of %0d", kp_select, run_length);
    int limit = int'(gear5_run_limit(kp_select));
    int slip_decisions = run_length * runs;
    int run_now = 0;
    int last_long = 0;
    int balanced = 0;
    int mismatches = 0;
    int first_lock = 0;
    logic expected = 1'b0;
    track_start(32 * 1024);
    cfg.gear5_kp_select = kp_select;
    cfg.lock_window = 7'd64;
    cfg.lock_threshold = 7'd16;
    cfg.loss_threshold = 7'd127;
    for (int n = 0; n < slip_decisions + 100; n++) begin
      logic decision = n < slip_decisions ? (n / run_length) % 2 == 1 : n % 2 == 1;
      int count = decisions.size();
      int sum = last_sum(64);
      logic centred = count >= 64 && sum <= 16 && sum >= -16;
      if (centred && count < slip_decisions) balanced++;
      if (centred && count - last_long >= 64) expected = 1'b1;
      if (count > 0 && (decisions[count-1] < 0) == decision) run_now++;
      else run_now = 1;
      decide(decision);
      if (run_now > limit) last_long = decisions.size();
      if (lock !== expected) mismatches++;
      if (lock && first_lock == 0) first_lock = decisions.size();
    end
    $display("%s: window centred on %0d edges of the slip, lock after decision %0d", name, balanced, first_lock);
    check({name, ": window centred during the slip"}, balanced > 0);
    check_equal({name, ": edges where lock differs from the rule"}, mismatches, 0);
    if (run_length > limit) check({name, ": no lock during the slip"}, first_lock > slip_decisions);
    else if (64 % (2 * run_length) == 0) check_equal({name, ": lock once the window is full"}, first_lock, 65);
  endtask

  // gear 1 never shifts here, so ACQUIRE ends at its cycle limit
  task automatic limit_case(bit relock);
    string name = $sformatf("ACQUIRE limit, auto-relock %0d", relock);
    int left = 0;
    set_defaults();
    cfg.start_state = StateAcquire;
    cfg.start_gear = 3'd1;
    cfg.gear_min_cycles = 8'd255;
    cfg.acquire_limit = 16'd100;
    cfg.auto_relock = relock;
    dco_model = 1'b0;
    div4_period_ps = 800.0;
    decisions.delete();
    start_core();
    for (int n = 1; n <= 200 && left == 0; n++) begin
      alternate(1);
      if (state != StateAcquire) left = n;
    end
    check_equal({name, ": left ACQUIRE after the limit"}, left, 100);
    check_equal({name, ": next state"}, state, relock ? StateSearch : StateParked);
    if (!relock) begin
      wait_edges(50);
      check_equal({name, ": still parked"}, state, StateParked);
    end
  endtask

  // gear 3 from the start register climbs to TRACK well inside the product limit
  task automatic climb_case();
    int left = 0;
    set_defaults();
    cfg.start_state = StateAcquire;
    cfg.start_gear = 3'd3;
    dco_model = 1'b0;
    div4_period_ps = 800.0;
    decisions.delete();
    start_core();
    for (int n = 1; n <= 200 && left == 0; n++) begin
      alternate(1);
      if (state != StateAcquire) left = n;
    end
    check_equal("gear 3 to TRACK: state", state, StateTrack);
    check_equal("gear 3 to TRACK: edges", left, 2 * int'(cfg.gear_min_cycles) + 2);
  endtask

  // gear 1 beside an end: the proportional step shrinks to the distance
  // from the integral to that end
  task automatic kp_limit_case();
    int expected [$];
    set_defaults();
    cfg.start_state = StateAcquire;
    cfg.start_gear = 3'd1;
    cfg.gear_min_cycles = 8'd255;
    cfg.start_word = 16'(2 * 1024);
    dco_model = 1'b0;
    div4_period_ps = 800.0;
    start_core();
    step(1'b1);
    check_equal("Kp limit: early at 2 u, integral", dut.u_filter.integral, 0);
    check_equal("Kp limit: early at 2 u, word", dut.word, 0);
    step(1'b0);
    check_equal("Kp limit: late at 0 u, word 2 + 2 u", dut.word, 4 * 1024);
    step(1'b0);
    check_equal("Kp limit: late at 2 u, word 4 + 4 u", dut.word, 8 * 1024);
    step(1'b1);
    check_equal("Kp limit: early at 4 u, word 2 - 2 u", dut.word, 0);
    for (int n = 0; n < 14; n++) step(1'b0);
    check_equal("Kp limit: integral at 30 u", dut.u_filter.integral, 30 * 1024);
    check_equal("Kp limit: full step in the middle", dut.word, 54 * 1024);
    for (int n = 0; n < 17; n++) step(1'b0);
    check_equal("Kp limit: integral at the top", dut.u_filter.integral, 63 * 1024);
    check_equal("Kp limit: word at the top", dut.word, 63 * 1024);
    step(1'b1);
    check_equal("Kp limit: early from the top, integral", dut.u_filter.integral, 61 * 1024);
    check_equal("Kp limit: early from the top, word 61 - 2 u", dut.word, 59 * 1024);
    step(1'b0);
    check_equal("Kp limit: late at 61 u, word 63 u", dut.word, 63 * 1024);
  endtask

  initial begin
    monitor_case(0, 1'b1);
    monitor_case(2, 1'b1);
    monitor_case(-2, 1'b1);
    monitor_case(3, 1'b1);
    monitor_case(-3, 1'b1);
    monitor_case(3, 1'b0);
    monitor_case(-3, 1'b0);
    monitor_gear_case(3'd1, 1'b0);
    monitor_gear_case(3'd2, 1'b0);
    monitor_gear_case(3'd3, 1'b1);
    monitor_gear_case(3'd4, 1'b1);
    end_case("fine end low", 1024 + 500, 1'b1, 1'b1);
    end_case("fine end high", 62 * 1024 + 500, 1'b0, 1'b1);
    end_case("fine end low, no auto-relock", 1024 + 500, 1'b1, 1'b0);
    fallback_case("fallback late", 1'b0);
    fallback_case("fallback early", 1'b1);
    limit_case(1'b1);
    limit_case(1'b0);
    climb_case();
    kp_limit_case();
    slip_case(2'd1, 30, 6);
    slip_case(2'd1, 17, 8);
    slip_case(2'd1, 16, 8);
    slip_case(2'd0, 33, 6);
    slip_case(2'd0, 32, 6);
    slip_case(2'd2, 65, 6);
    slip_case(2'd2, 64, 6);
    slip_case(2'd3, 129, 4);
    finish_test();
  end

endmodule
