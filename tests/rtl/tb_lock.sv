`timescale 1ps / 1ps

module tb_lock;

  `include "tb_common.svh"
  `include "tb_core_harness.svh"

  // expected flag from the decisions so far: set in gear 5 for a whole
  // window with |sum| within the threshold and the integer part off both
  // ends, then held until the integer part has sat at an end for 64 edges;
  // the flag is registered, so it shows the state after the previous edge
  int decisions [$];
  int fine_ints [$];
  int first_lock_edge;
  logic model_lock;
  int model_end_run;

  function automatic logic expected_sticky(int window, int threshold);
    int last = fine_ints.size() - 2;
    logic stuck = model_end_run >= 64;
    if (stuck) model_lock = 1'b0;
    else if (expected_lock(window, threshold)) model_lock = 1'b1;
    if (last < 0) return model_lock;
    if (fine_ints[last] == 0 || fine_ints[last] == 63) begin
      if (!stuck) model_end_run++;
    end else begin
      model_end_run = 0;
    end
    return model_lock;
  endfunction

  function automatic logic expected_lock(int window, int threshold);
    int last = decisions.size() - 2;
    int sum = 0;
    if (last + 1 < window) return 1'b0;
    for (int n = last - window + 1; n <= last; n++) sum += decisions[n];
    if (sum > threshold || sum < -threshold) return 1'b0;
    return fine_ints[last] != 0 && fine_ints[last] != 63;
  endfunction

  function automatic int window_sum(int window);
    int last = decisions.size() - 2;
    int sum = 0;
    for (int n = last - window + 1; n <= last; n++) sum += decisions[n];
    return sum;
  endfunction

  // decisions given as a string: l late, e early
  task automatic run_pattern(string name, string pattern, int window, int threshold,
                             ref int hits [4]);
    logic expected;
    int sum;
    for (int index = 0; index < pattern.len(); index++) begin
      logic decision = pattern[index] == "e";
      step(decision);
      decisions.push_back(decision ? -1 : 1);
      fine_ints.push_back(int'(dut.word[15:10]));
      expected = expected_sticky(window, threshold);
      check_equal($sformatf("%s: lock after edge %0d", name, decisions.size()), lock, expected);
      if (lock && first_lock_edge == 0) first_lock_edge = decisions.size();
      if (decisions.size() > window) begin
        sum = window_sum(window);
        if (sum == threshold) hits[0]++;
        if (sum == threshold + 2) hits[1]++;
        if (sum == -threshold) hits[2]++;
        if (sum == -threshold - 2) hits[3]++;
      end
    end
  endtask

  // a fresh record and expected flag for each case
  task automatic start_recorded_loop();
    decisions.delete();
    fine_ints.delete();
    first_lock_edge = 0;
    model_lock = 1'b0;
    model_end_run = 0;
    start_core();
  endtask

  function automatic string repeat_pattern(string unit, int count);
    string text = "";
    for (int n = 0; n < count; n++) text = {text, unit};
    return text;
  endfunction

  task automatic window_case(string name, int window, int threshold);
    int hits [4] = '{0, 0, 0, 0};
    string pattern;
    cfg.lock_window = 7'(window);
    cfg.lock_threshold = 7'(threshold);
    cfg.start_word = 16'(32 * 1024);
    cfg.start_gear = 3'd5;
    start_recorded_loop();
    pattern = {repeat_pattern("le", window / 2 + 4), repeat_pattern("l", threshold + 2),
               repeat_pattern("le", window / 2 + 4), repeat_pattern("e", threshold + 2),
               repeat_pattern("le", window / 2 + 4)};
    run_pattern(name, pattern, window, threshold, hits);
    check_equal({name, ": first edge with lock"}, first_lock_edge, window + 1);
    check($sformatf("%s: reached +%0d", name, threshold), hits[0] > 0);
    check($sformatf("%s: reached +%0d", name, threshold + 2), hits[1] > 0);
    check($sformatf("%s: reached -%0d", name, threshold), hits[2] > 0);
    check($sformatf("%s: reached -%0d", name, threshold + 2), hits[3] > 0);
    check_equal({name, ": lock held through both excursions"}, lock, 1);
  endtask

  // a centred run from gear 3: gear 5 takes its first decision at edge 17,
  // its window is full after edge 32 and the flag rises on edge 33
  task automatic climb_case();
    cfg.lock_window = 7'd16;
    cfg.lock_threshold = 7'd4;
    cfg.start_word = 16'(32 * 1024);
    cfg.start_gear = 3'd3;
    cfg.gear_min_cycles = 8'd8;
    start_core();
    for (int n = 1; n <= 40; n++) begin
      step(n % 2 == 0);
      check_equal($sformatf("from gear 3: lock after edge %0d", n), lock, n >= 33);
    end
  endtask

  task automatic end_case(string name, int preset_lsb, int window, int threshold);
    int hits [4] = '{0, 0, 0, 0};
    int at_end = 0;
    int clear = 0;
    cfg.lock_window = 7'(window);
    cfg.lock_threshold = 7'(threshold);
    cfg.start_word = 16'(preset_lsb);
    cfg.start_gear = 3'd5;
    start_recorded_loop();
    run_pattern(name, repeat_pattern("le", 24), window, threshold, hits);
    for (int n = window; n < fine_ints.size() - 1; n++) begin
      if (fine_ints[n] == 0 || fine_ints[n] == 63) at_end++;
      else clear++;
    end
    check($sformatf("%s: ran with the integer part at an end", name), at_end > 0);
    $display("%s: %0d edges at an end, %0d clear of it", name, at_end, clear);
  endtask

  int searches = 0;
  always @(posedge ref_clk) if (dut.search_go) searches <= searches + 1;

  // locked just above the bottom end, then pushed down: the flag must
  // drop exactly 64 edges after the integer part reaches 0. The loss
  // monitor counts the same 64 edges and relocks on the edge that drops the
  // flag, so the lock detector's own end rule is not seen alone here.
  task automatic stuck_case();
    int hits [4] = '{0, 0, 0, 0};
    int first_end = 0;
    cfg.lock_window = 7'd16;
    cfg.lock_threshold = 7'd4;
    cfg.start_word = 16'(1024 + 100);
    cfg.start_gear = 3'd5;
    start_recorded_loop();
    searches = 0;
    run_pattern("fine stuck at 0", {repeat_pattern("le", 10), repeat_pattern("e", 140)}, 16, 4, hits);
    check_equal("fine stuck at 0: first edge with lock", first_lock_edge, 17);
    for (int n = 0; n < fine_ints.size(); n++)
      if (fine_ints[n] == 0 && first_end == 0) first_end = n + 1;
    check("fine stuck at 0: integer part reached the end", first_end > 0);
    check_equal("fine stuck at 0: lock dropped", lock, 0);
    check_equal("fine stuck at 0: relocks", searches, 1);
  endtask

  initial begin
    set_loop_defaults();
    window_case("window 16, threshold 4", 16, 4);
    window_case("window 64, threshold 16", 64, 16);
    climb_case();
    end_case("fine at 0", 256, 16, 4);
    end_case("fine at 63", 63 * 1024, 16, 4);
    stuck_case();
    finish_test();
  end

endmodule
