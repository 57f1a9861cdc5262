`timescale 1ps / 1ps

module tb_deskew;

  `include "tb_common.svh"
  import pll_pkg::*;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic skew_early = 1'b0;
  logic [4:0] carry_fine = ResetCarryFine;
  logic swap;
  logic [3:0] coarse_b;
  logic [15:0] fine_b;
  logic load_b;
  logic [2:0] state;
  logic converged;
  logic at_end;

  pll_deskew dut (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .run        (run),
    .skew_early (skew_early),
    .carry_fine (carry_fine),
    .swap       (swap),
    .coarse_b   (coarse_b),
    .fine_b     (fine_b),
    .load_b     (load_b),
    .state      (state),
    .converged  (converged),
    .at_end     (at_end)
  );

  always #(2000ps) ref_clk = !ref_clk;

  // spine: B's delay from the code the line has applied, A's fixed; the
  // line applies a code 1 ns after the toggle, as its two flops at the
  // spine clock would
  real coarse_ps = 10.0;
  real fine_ps = 1.0;
  real a_ps = 40.0;
  real drift_ps = 0.0;
  real offset0_ps = 0.0;
  real offset1_ps = 0.0;
  logic [3:0] applied_coarse = ResetDelayCoarseB;
  logic [15:0] applied_fine = ResetDelayFineB;

  function automatic real b_ps(logic [3:0] coarse, logic [15:0] fine);
    return coarse_ps * real'(coarse) + fine_ps * real'($countones(fine));
  endfunction

  function automatic real skew_ps();
    return a_ps + drift_ps - b_ps(applied_coarse, applied_fine);
  endfunction

  always @(load_b) begin
    logic [3:0] coarse_now;
    logic [15:0] fine_now;
    coarse_now = coarse_b;
    fine_now = fine_b;
    #(1000ps);
    applied_coarse = coarse_now;
    applied_fine = fine_now;
  end

  // comparator decisions every 200 ps, unrelated to ref_clk
  always #(200ps) skew_early = swap ? skew_ps() > offset1_ps : skew_ps() < offset0_ps;

  // hand-over rules, watched throughout: a code is a thermometer, it moves
  // by one position or not at all between toggles, and it is never changed
  // on the toggle edge or within 4 edges after it
  int edge_count = 0;
  int last_toggle_edge = -100;
  logic [3:0] seen_coarse = ResetDelayCoarseB;
  logic [15:0] seen_fine = ResetDelayFineB;
  logic seen_load = 1'b0;
  int toggles = 0;
  int changes = 0;
  int step_faults = 0;
  int hold_faults = 0;
  int thermometer_faults = 0;
  int order_faults = 0;

  // carries on B's path while searching, with each carry's delay move in fine steps
  int carry_ups = 0;
  int carry_downs = 0;
  int landing_faults = 0;
  int reversals = 0;
  real carry_move_least = 1.0e9;
  real carry_move_most = -1.0e9;

  function automatic int position_of(logic [3:0] coarse, logic [15:0] fine);
    int carry = int'(carry_fine) > 16 ? 16 : int'(carry_fine);
    return int'(coarse) * (17 - carry) + $countones(fine);
  endfunction

  always @(posedge ref_clk) begin
    int distance;
    real move;
    #1ps;
    edge_count++;
    if (!rst_n) begin
      seen_coarse = coarse_b;
      seen_fine = fine_b;
      seen_load = load_b;
    end
    if (fine_b != thermometer_of(5'($countones(fine_b)))) thermometer_faults++;
    if (coarse_b != seen_coarse || fine_b != seen_fine) begin
      changes++;
      if (edge_count - last_toggle_edge <= DelayHoldCycles) hold_faults++;
      if (state != DeskewMove && state != DeskewHold) begin
        distance = position_of(coarse_b, fine_b) - position_of(seen_coarse, seen_fine);
        if (distance != 1 && distance != -1) step_faults++;
        move = (b_ps(coarse_b, fine_b) - b_ps(seen_coarse, seen_fine)) / fine_ps * real'(distance);
        if (move < -1.0e-9) reversals++;
        if (coarse_b == seen_coarse + 4'd1) begin
          carry_ups++;
          if ($countones(seen_fine) != 16 || $countones(fine_b) != carry_fine) landing_faults++;
        end
        if (coarse_b == seen_coarse - 4'd1) begin
          carry_downs++;
          if ($countones(seen_fine) != 0 || $countones(fine_b) != 16 - carry_fine) landing_faults++;
        end
        if (coarse_b != seen_coarse) begin
          if (move < carry_move_least) carry_move_least = move;
          if (move > carry_move_most) carry_move_most = move;
        end
      end
      if (load_b != seen_load) order_faults++;
    end
    if (load_b != seen_load) begin
      toggles++;
      last_toggle_edge = edge_count;
    end
    seen_coarse = coarse_b;
    seen_fine = fine_b;
    seen_load = load_b;
  end

  localparam int WindowEdges = 1 + DeskewSettle + DeskewWindow;

  task automatic wait_edges(int count);
    repeat (count) @(posedge ref_clk);
    #2ps;
  endtask

  task automatic reset_all();
    run = 1'b0;
    rst_n = 1'b0;
    wait_edges(3);
    @(negedge ref_clk);
    rst_n = 1'b1;
    applied_coarse = ResetDelayCoarseB;
    applied_fine = ResetDelayFineB;
    wait_edges(2);
  endtask

  // run until the hold is reached or the window limit passes; returns the
  // windows taken, or -1
  task automatic run_to_hold(int limit, output int windows);
    windows = -1;
    for (int count = 0; count < limit * WindowEdges; count++) begin
      wait_edges(1);
      if (converged) begin
        windows = count / WindowEdges + 1;
        return;
      end
    end
  endtask

  task automatic start_case(real a_delay_ps, real offset0, real offset1);
    reset_all();
    a_ps = a_delay_ps;
    drift_ps = 0.0;
    offset0_ps = offset0;
    offset1_ps = offset1;
    @(negedge ref_clk);
    run = 1'b1;
  endtask

  // the skew after the load must lie within one fine step of the mean of
  // the two offsets. When the toggle points lie apart, B must then stay put
  // while the swap state alternates; when they coincide the two states agree
  // at every position, so the search reruns and B moves by one position
  // around the common toggle point.
  task automatic converge_case(string name, real a_delay_ps, real offset0, real offset1, int hold_windows,
                               bit held = 1'b1);
    int windows;
    int changes_before;
    int swaps = 0;
    logic last_swap;
    real worst = 0.0;
    real expected = (offset0 + offset1) / 2.0;
    start_case(a_delay_ps, offset0, offset1);
    run_to_hold(200, windows);
    check({name, ": reached the hold"}, windows > 0);
    wait_edges(4);
    check({name, $sformatf(": skew %.2f ps within one fine step of %.2f ps", skew_ps(), expected)},
          skew_ps() >= expected - fine_ps && skew_ps() <= expected + fine_ps);
    changes_before = changes;
    last_swap = swap;
    for (int count = 0; count < hold_windows * WindowEdges; count++) begin
      wait_edges(1);
      if (swap != last_swap) swaps++;
      last_swap = swap;
      if (skew_ps() - expected > worst) worst = skew_ps() - expected;
      if (expected - skew_ps() > worst) worst = expected - skew_ps();
    end
    check({name, $sformatf(": skew held within one fine step, worst %.2f ps off", worst)}, worst <= fine_ps);
    if (held) begin
      check_equal({name, ": no code change in the hold"}, changes - changes_before, 0);
      check({name, ": still in the hold"}, converged);
      check({name, ": swap alternates every window"}, swaps >= hold_windows - 1 && swaps <= hold_windows + 1);
    end else begin
      check({name, ": reruns at coinciding toggle points"}, changes - changes_before > 0);
    end
    $display("%s: hold after %0d windows, skew %.2f ps, code %0d/%0d, %0d changes in %0d windows", name, windows,
             skew_ps(), coarse_b, $countones(fine_b), changes - changes_before, hold_windows);
  endtask

  // A far above B's reset delay: B climbs, carrying up through coarse. A
  // lies half a fine step off every code, so that without offsets the two
  // swap states agree on both sides of it.
  task automatic from_below_case();
    converge_case("from below", 121.5, 3.0, -3.0, 12);
    converge_case("from below, no offset", 121.5, 0.0, 0.0, 12, 1'b0);
  endtask

  // A far below: B descends, carrying down
  task automatic from_above_case();
    converge_case("from above", 5.5, 3.0, -3.0, 12);
    converge_case("from above, no offset", 5.5, 0.0, 0.0, 12, 1'b0);
  endtask

  // with 1 ps steps and a 10 ps coarse step a carry at the reset count moves
  // B by nothing; the residual must come to (o0 + o1) / 2 in both orders
  task automatic offsets_case();
    coarse_ps = 10.0;
    fine_ps = 1.0;
    converge_case("offsets +4/-2", 60.0, 4.0, -2.0, 12);
    converge_case("offsets -2/+4", 60.0, -2.0, 4.0, 12);
    converge_case("offsets +4/-3.5", 61.0, 4.0, -3.5, 12);
    converge_case("offsets -3.5/+4", 61.0, -3.5, 4.0, 12);
  endtask

  // after the load, a drift past both toggle points reruns the search
  task automatic rerun_case();
    int windows;
    int searches = 0;
    logic [2:0] last_state;
    converge_case("before drift", 60.0, 4.0, -2.0, 4);
    drift_ps = 13.0;
    last_state = state;
    for (int count = 0; count < 200 * WindowEdges; count++) begin
      wait_edges(1);
      if (state == DeskewSearch0 && last_state == DeskewHold) searches++;
      last_state = state;
      if (searches > 0 && converged) break;
    end
    check_equal("drift: searches rerun", searches, 1);
    check("drift: back in the hold", converged);
    wait_edges(4);
    check($sformatf("drift: skew %.2f ps within one fine step of 1 ps", skew_ps()),
          skew_ps() >= 1.0 - fine_ps && skew_ps() <= 1.0 + fine_ps);

    // a drift smaller than the gap between the toggle points does not
    drift_ps = drift_ps + 1.0;
    searches = 0;
    for (int count = 0; count < 12 * WindowEdges; count++) begin
      wait_edges(1);
      if (state == DeskewSearch0) searches++;
    end
    check_equal("drift inside the offsets: no rerun", searches, 0);
  endtask

  // every carry on the way up and down lands on the carry fine count
  task automatic carry_case(int carry);
    int windows;
    int ups = 0;
    int downs = 0;
    logic [3:0] last_coarse;
    logic [15:0] last_fine;
    carry_fine = 5'(carry);
    coarse_ps = fine_ps * real'(17 - carry);
    for (int direction = 0; direction < 2; direction++) begin
      start_case(direction == 0 ? 101.0 : 3.0, 0.0, 0.0);
      last_coarse = coarse_b;
      last_fine = fine_b;
      for (int count = 0; count < 200 * WindowEdges && !converged; count++) begin
        wait_edges(1);
        if (state != DeskewHold && coarse_b == last_coarse + 4'd1) begin
          ups++;
          check_equal($sformatf("carry %0d up: fine before", carry), $countones(last_fine), 16);
          check_equal($sformatf("carry %0d up: fine after", carry), $countones(fine_b), carry);
        end
        if (state != DeskewHold && coarse_b == last_coarse - 4'd1) begin
          downs++;
          check_equal($sformatf("carry %0d down: fine before", carry), $countones(last_fine), 0);
          check_equal($sformatf("carry %0d down: fine after", carry), $countones(fine_b), 16 - carry);
        end
        last_coarse = coarse_b;
        last_fine = fine_b;
      end
      check($sformatf("carry %0d: converged", carry), converged);
    end
    check($sformatf("carry %0d: carried up", carry), ups >= 3);
    check($sformatf("carry %0d: carried down", carry), downs >= 3);
    carry_fine = ResetCarryFine;
    coarse_ps = 10.0;
  endtask

  function automatic real off_by(real value, real reference);
    return value > reference ? value - reference : reference - value;
  endfunction

  function automatic void judge(string name, logic condition, bit listed);
    if (listed) check_known_miss(name, condition);
    else check(name, condition);
  endfunction

  // Sixteen fine steps span ratio coarse steps of 10 ps. The targets lie
  // around one carry far above B's reset code (11 to 12) and one far below it
  // (2 to 1), eleven points half a fine step apart across each carry, with
  // offsets of +2 and -1.5 ps. The listed checks are known misses.
  //
  // A carry that moves B by m > 1 fine steps widens the position grid there,
  // so the midpoint can land up to (1 + m) / 2 fine steps from the offsets'
  // mean. That bound is checked on every table, the one-step limit only
  // where it is not listed.
  task automatic table_case(real ratio, int carry, bit least_listed = 1'b0, bit most_listed = 1'b0,
                            bit residual_listed = 1'b0);
    string name;
    real mean = 0.25;
    real centre;
    real worst = 0.0;
    real held_worst = 0.0;
    real bound;
    int windows;
    int slowest = 0;
    int unreached = 0;
    int unheld = 0;
    int changes_before;
    name = $sformatf("R %.2f, k %0d", ratio, carry);
    carry_fine = 5'(carry);
    coarse_ps = 10.0;
    fine_ps = ratio * coarse_ps / 16.0;
    carry_ups = 0;
    carry_downs = 0;
    landing_faults = 0;
    reversals = 0;
    carry_move_least = 1.0e9;
    carry_move_most = -1.0e9;

    for (int direction = 0; direction < 2; direction++) begin
      if (direction == 0) centre = (11.0 * coarse_ps + 16.0 * fine_ps + 12.0 * coarse_ps + real'(carry) * fine_ps) / 2.0;
      else centre = (2.0 * coarse_ps + 1.0 * coarse_ps + real'(16 - carry) * fine_ps) / 2.0;
      for (int point = 0; point < 11; point++) begin
        start_case(centre + (real'(point) - 5.0) * 0.5 * fine_ps + mean, 2.0, -1.5);
        run_to_hold(200, windows);
        if (windows < 0) begin
          unreached++;
          continue;
        end
        if (windows > slowest) slowest = windows;
        wait_edges(4);
        if (off_by(skew_ps(), mean) > worst) worst = off_by(skew_ps(), mean);
        changes_before = changes;
        for (int count = 0; count < 4 * WindowEdges; count++) begin
          wait_edges(1);
          if (off_by(skew_ps(), mean) > held_worst) held_worst = off_by(skew_ps(), mean);
        end
        if (changes != changes_before || !converged) unheld++;
      end
    end

    check({name, ": carried up"}, carry_ups >= 6);
    check({name, ": carried down"}, carry_downs >= 2);
    check_equal({name, ": every carry lands on its fine count"}, landing_faults, 0);
    check_equal({name, ": B's delay monotonic along its path"}, reversals, 0);
    judge({name, $sformatf(": least carry move %.2f fine steps above 0", carry_move_least)},
          carry_move_least > 1.0e-9, least_listed);
    judge({name, $sformatf(": largest carry move %.2f fine steps at most 2", carry_move_most)},
          carry_move_most <= 2.0 + 1.0e-9, most_listed);
    check_equal({name, ": every target converged"}, unreached, 0);
    judge({name, $sformatf(": residual %.2f ps within one fine step (%.2f ps) of the offsets' mean", worst, fine_ps)},
          worst <= fine_ps + 1.0e-9, residual_listed);
    judge({name, $sformatf(": held skew %.2f ps within one fine step", held_worst)}, held_worst <= fine_ps + 1.0e-9,
          residual_listed);
    bound = (1.0 + (carry_move_most > 1.0 ? carry_move_most : 1.0)) / 2.0 * fine_ps;
    check({name, $sformatf(": residual %.2f ps within (1 + m) / 2 fine steps (%.2f ps)", held_worst, bound)},
          worst <= bound + 1.0e-9 && held_worst <= bound + 1.0e-9);
    check_equal({name, ": B held after every load"}, unheld, 0);
    $display("%s: %0d carries up, %0d down, carry moves %.2f to %.2f fine steps, residual %.2f ps (%.2f fine steps), held %.2f ps, hold within %0d windows",
             name, carry_ups, carry_downs, carry_move_least, carry_move_most, worst, worst / fine_ps, held_worst,
             slowest);
    carry_fine = ResetCarryFine;
    coarse_ps = 10.0;
    fine_ps = 1.0;
  endtask

  // B walks into its top end: held there and flagged
  task automatic end_case();
    start_case(400.0, 0.0, 0.0);
    wait_edges(150 * WindowEdges);
    check_equal("top end: coarse", coarse_b, 15);
    check_equal("top end: fine", $countones(fine_b), 16);
    check("top end: flagged", at_end);
    check("top end: not converged", !converged);
  endtask

  // lock lost mid-search: no code change and no toggle until it returns,
  // then the search starts again with swap 0
  task automatic freeze_case();
    int frozen_changes;
    int frozen_toggles;
    logic [3:0] coarse_then;
    logic [15:0] fine_then;
    start_case(120.0, 0.0, 0.0);
    wait_edges(6 * WindowEdges + 3);
    check("freeze: moving before the loss", changes > 2);
    for (int offset = 0; offset < WindowEdges; offset += 7) begin
      @(negedge ref_clk);
      run = 1'b0;
      frozen_changes = changes;
      frozen_toggles = toggles;
      coarse_then = coarse_b;
      fine_then = fine_b;
      wait_edges(3 * WindowEdges);
      check_equal($sformatf("freeze at +%0d: code changes", offset), changes - frozen_changes, 0);
      check_equal($sformatf("freeze at +%0d: toggles", offset), toggles - frozen_toggles, 0);
      check_equal($sformatf("freeze at +%0d: idle", offset), state, DeskewIdle);
      @(negedge ref_clk);
      run = 1'b1;
      wait_edges(2);
      check_equal($sformatf("restart at +%0d: search in state 0", offset), state, DeskewSearch0);
      check_equal($sformatf("restart at +%0d: swap 0", offset), swap, 0);
      check($sformatf("restart at +%0d: code kept", offset), coarse_b == coarse_then && fine_b == fine_then);
      wait_edges(WindowEdges + offset);
    end

    // a loss while walking to the midpoint: the search restarts from the
    // code last handed over, one position at a time
    start_case(121.0, 8.0, -8.0);
    for (int count = 0; count < 200 * WindowEdges && state != DeskewMove; count++) wait_edges(1);
    wait_edges(2);
    check_equal("freeze in the walk: two positions into the walk", state, DeskewMove);
    coarse_then = coarse_b;
    fine_then = fine_b;
    run = 1'b0;
    wait_edges(WindowEdges);
    check("freeze in the walk: code kept", coarse_b == coarse_then && fine_b == fine_then);
    frozen_changes = changes;
    @(negedge ref_clk);
    run = 1'b1;
    wait_edges(3 * WindowEdges);
    check("freeze in the walk: searching again", changes > frozen_changes);

    // a loss in the hold also freezes, and the search reruns on return
    begin
      int windows;
      run_to_hold(200, windows);
      check("freeze: reached the hold", windows > 0);
      @(negedge ref_clk);
      run = 1'b0;
      frozen_toggles = toggles;
      wait_edges(2 * WindowEdges);
      check_equal("freeze in the hold: toggles", toggles - frozen_toggles, 0);
      check("freeze in the hold: flag cleared", !converged);
      @(negedge ref_clk);
      run = 1'b1;
      wait_edges(2);
      check_equal("return from the hold: search in state 0", state, DeskewSearch0);
    end
  endtask

  // nothing moves before the first run
  task automatic idle_case();
    reset_all();
    wait_edges(10 * WindowEdges);
    check_equal("before run: toggles", toggles, 0);
    check_equal("before run: state", state, DeskewIdle);
    check("before run: reset code", coarse_b == ResetDelayCoarseB && fine_b == ResetDelayFineB);
  endtask

  initial begin
    idle_case();
    from_below_case();
    from_above_case();
    offsets_case();
    rerun_case();
    carry_case(4);
    carry_case(3);
    carry_case(5);
    table_case(1.3, 5, .residual_listed(1'b1));
    table_case(1.44, 6);
    table_case(1.6, 7);
    table_case(1.3, 6, .most_listed(1'b1), .residual_listed(1'b1));
    table_case(1.6, 6, .least_listed(1'b1));
    end_case();
    freeze_case();
    check_equal("codes were thermometers", thermometer_faults, 0);
    check_equal("search moved one position at a time", step_faults, 0);
    check_equal("no change within 4 edges of a toggle", hold_faults, 0);
    check_equal("no change on a toggle edge", order_faults, 0);
    check("the hand-over was exercised", toggles > 100);
    finish_test();
  end

endmodule
