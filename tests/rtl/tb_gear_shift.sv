`timescale 1ps / 1ps

module tb_gear_shift;

  `include "tb_common.svh"
  `include "tb_core_harness.svh"

  // gear after every edge of a centred run (late, early, late, ...)
  task automatic centred_run(string name, logic [2:0] start_gear, int min_cycles, int edges);
    int expected;
    cfg.start_gear = start_gear;
    cfg.gear_min_cycles = 8'(min_cycles);
    start_core();
    check_equal({name, " starting gear"}, gear, start_gear);
    for (int n = 1; n <= edges; n++) begin
      step(n % 2 == 0);
      expected = int'(start_gear) + (n - 1) / min_cycles;
      if (expected > 5) expected = 5;
      check_equal($sformatf("%s gear after edge %0d", name, n), gear, expected);
    end
  endtask

  // a run whose sum stays above the threshold, held at ±5 over 15 valid
  // decisions, then one decision that brings it to ±4
  task automatic off_centre_run(string name, logic toward_early);
    cfg.start_gear = 3'd2;
    cfg.gear_min_cycles = 8'd8;
    start_core();
    for (int n = 1; n <= 10; n++) step(toward_early);
    for (int n = 11; n <= 15; n++) step(!toward_early);
    check_equal({name, " sum of the last 16 before edge 16"}, dut.shift_sum, toward_early ? -5 : 5);
    check_equal({name, " gear after edge 15"}, gear, 2);
    step(!toward_early);
    check_equal({name, " gear after edge 16 (sum 5)"}, gear, 2);
    check_equal({name, " sum before edge 17"}, dut.shift_sum, toward_early ? -4 : 4);
    step(!toward_early);
    check_equal({name, " gear after edge 17 (sum 4)"}, gear, 3);
  endtask

  // a full window at ±6, then the oldest decision leaves and it reads ±4
  task automatic full_window_run(string name, logic toward_early);
    cfg.start_gear = 3'd2;
    cfg.gear_min_cycles = 8'd8;
    start_core();
    for (int n = 1; n <= 11; n++) step(toward_early);
    for (int n = 12; n <= 16; n++) step(!toward_early);
    check_equal({name, " sum before edge 17"}, dut.shift_sum, toward_early ? -6 : 6);
    step(!toward_early);
    check_equal({name, " gear after edge 17 (sum 6)"}, gear, 2);
    check_equal({name, " sum before edge 18"}, dut.shift_sum, toward_early ? -4 : 4);
    step(toward_early);
    check_equal({name, " gear after edge 18 (sum 4)"}, gear, 3);
  endtask

  initial begin
    set_loop_defaults();
    cfg.shift_threshold = 5'd4;

    centred_run("bench count", 3'd1, 8, 48);
    centred_run("product count", 3'd1, 32, 140);
    centred_run("start in gear 3", 3'd3, 8, 24);
    off_centre_run("late side", 1'b0);
    off_centre_run("early side", 1'b1);
    full_window_run("late side full window", 1'b0);
    full_window_run("early side full window", 1'b1);

    finish_test();
  end

endmodule
