`timescale 1ps / 1fs

module tb_band_search;

  `include "tb_common.svh"
  `include "tb_core_harness.svh"

  int closes;
  always @(posedge ref_clk) if (dut.u_search.window_close && dut.u_search.phase == 3'd1) closes <= closes + 1;

  function automatic real count_at(int band_code, real units);
    return dco_hz_at(band_code, units) * 64.0 * RefPeriodPs * 1.0e-12 / 4.0;
  endfunction

  function automatic real f0_for(int band_code, real units, real hz);
    return hz * dco_f0 / dco_hz_at(band_code, units);
  endfunction

  // band the search must find for a monotone DCO, and whether it needs an end trial
  function automatic int expected_band(int target, output int end_trial);
    int low = 0;
    end_trial = 0;
    for (int b = 0; b < 32; b++) if (count_at(b, 32.0) < real'(target)) low = b;
    if (low == 31) low = 30;
    if (low == 0 && count_at(0, 32.0) > real'(target)) begin
      end_trial = -1;
      return 0;
    end
    if (low == 30 && count_at(31, 32.0) < real'(target)) begin
      end_trial = 1;
      return 31;
    end
    return real'(target) - count_at(low, 32.0) <= count_at(low + 1, 32.0) - real'(target) ? low : low + 1;
  endfunction

  // the interpolation rule on the counts the search took
  function automatic int rule_word(int target, int from_count, int scale, int span);
    int distance = target > from_count ? target - from_count : from_count - target;
    int quotient = span > 0 ? (distance * scale * 1024) / span : 0;
    int value = target < from_count ? 32768 - quotient : 32768 + quotient;
    if (value < 0) value = 0;
    if (value > 63 * 1024) value = 63 * 1024;
    return value;
  endfunction

  task automatic search_case(string name, int n_select, real f0, bit expect_fail);
    int target;
    int end_trial;
    int best;
    int waited;
    real exact;
    int word;
    int expected_word;
    int low;
    int high;
    set_defaults();
    cfg.n_sel = 2'(n_select);
    dco_model = 1'b1;
    dco_f0 = f0;
    closes = 0;
    target = 16 * (16 + 4 * n_select);
    best = expected_band(target, end_trial);
    start_core();
    check_equal({name, ": RESET first"}, state, StateReset);
    check_equal({name, ": band 16 in RESET"}, band, 16);
    check_equal({name, ": mid fine in RESET"}, fine_units(fine), 32);
    check_equal({name, ": bias enabled in RESET"}, bias_en, 1);
    wait_state(StateSearch, 60, waited);
    check_equal({name, ": RESET edges"}, waited, 48);
    wait_state(expect_fail ? StateFail : StateAcquire, 600, waited);
    $display("%s: target %0d, band %0d, %0d trials, %0d edges in SEARCH, last count %0d", name, target,
             band, closes, waited, search_count);
    check_equal({name, ": trials"}, closes, end_trial != 0 ? 7 : 6);
    if (expect_fail) begin
      check_equal({name, ": FAIL"}, state, StateFail);
      check_equal({name, ": cal_fail"}, cal_fail, 1);
      check_equal({name, ": parked at the end band"}, band, end_trial > 0 ? 31 : 0);
      check_equal({name, ": parked at the fine end"}, dut.word, end_trial > 0 ? 63 * 1024 : 0);
      wait_edges(200);
      check_equal({name, ": still in FAIL"}, state, StateFail);
      check_equal({name, ": cal_fail held"}, cal_fail, 1);
      check_equal({name, ": lock low"}, lock, 0);
      // a write of N reruns the search
      search_restart = 1'b1;
      wait_edges(1);
      search_restart = 1'b0;
      check_equal({name, ": SEARCH after a write of N"}, state, StateSearch);
      check_equal({name, ": cal_fail cleared"}, cal_fail, 0);
      wait_edges(1);
      check_equal({name, ": first trial at band 16"}, band, 16);
      return;
    end
    check_equal({name, ": cal_fail low"}, cal_fail, 0);
    check_equal({name, ": best band"}, band, best);
    check_equal({name, ": ACQUIRE starts in gear 1"}, gear, 1);
    word = int'(dut.u_filter.integral);
    low = int'(dut.u_search.count_low);
    high = int'(dut.u_search.count_high);
    if (end_trial < 0) expected_word = rule_word(target, low, 32, low - int'(search_count));
    else if (end_trial > 0) expected_word = rule_word(target, high, 31, int'(search_count) - high);
    else expected_word = rule_word(target, best == int'(dut.u_search.low_band) ? low : high, 21, high - low);
    check_equal({name, ": preset by the rule"}, word, expected_word);
    exact = (real'(target) / count_at(best, 0.0) - 1.0) / dco_unit;
    $display("%s: preset %0.3f u, exact %0.3f u", name, real'(word) / 1024.0, exact);
    check($sformatf("%s: preset %0.2f u within 2.5 u of %0.2f u", name, real'(word) / 1024.0, exact),
          real'(word) / 1024.0 - exact < 2.5 && exact - real'(word) / 1024.0 < 2.5);
  endtask

  // N written during the third trial: the search starts again from band 16
  task automatic restart_case();
    int waited;
    int best;
    int end_trial;
    set_defaults();
    dco_model = 1'b1;
    dco_f0 = 3.0e9;
    start_core();
    wait_state(StateSearch, 60, waited);
    wait_edges(2 * 68 + 20);
    check("mid-search: third trial not at band 16", band != 16);
    cfg.n_sel = 2'd2;
    search_restart = 1'b1;
    wait_edges(1);
    search_restart = 1'b0;
    closes = 0;
    check_equal("mid-search: still SEARCH", state, StateSearch);
    check_equal("mid-search: first trial again", dut.u_search.trial, 0);
    wait_edges(1);
    check_equal("mid-search: band 16", band, 16);
    best = expected_band(384, end_trial);
    wait_state(StateAcquire, 600, waited);
    check_equal("mid-search: six trials after the write", closes, 6);
    check_equal("mid-search: band for N = 24", band, best);
  endtask

  initial begin
    // inside the range: N = 20 near a band edge, N = 16 and N = 24
    search_case("N = 20", 1, 3.0e9, 1'b0);
    search_case("N = 16", 0, 3.0e9, 1'b0);
    search_case("N = 24", 2, 3.0e9, 1'b0);
    search_case("N = 20, other DCO", 1, 2.93e9, 1'b0);

    // 6 GHz at fine 50 of band 31, and beyond fine 63
    search_case("top band, fine 50", 2, f0_for(31, 50.0, 6.0e9), 1'b0);
    search_case("beyond the top band", 2, f0_for(31, 63.0, 6.0e9) / 1.01, 1'b1);

    // 4 GHz at fine 12 of band 0, and below fine 0
    search_case("bottom band, fine 12", 0, f0_for(0, 12.0, 4.0e9), 1'b0);
    search_case("beyond the bottom band", 0, 4.0e9 * 1.01, 1'b1);

    // band 22 counts 0.4 below the target at mid fine, so its two trials can
    // read on either side of the target
    for (int phase = 0; phase < 8; phase++) begin
      div4_extra_ps = 100.0 * phase;
      search_case($sformatf("band 22 just below the target, phase %0d", phase), 0,
                  f0_for(22, 32.0, 4.0e9 * 255.6 / 256.0), 1'b0);
    end

    restart_case();
    finish_test();
  end

endmodule
