`timescale 1ps / 1fs

module tb_start;

  `include "tb_common.svh"
  `include "tb_core_harness.svh"

  time fine_changed;
  always @(fine) fine_changed <= $time;

  // ACQUIRE at gear 3 with preset codes, as the loop bench starts: codes
  // held at the preset through reset, first decision on the fourth
  // reference edge after rst_n rises
  task automatic acquire_case();
    int edges_after_release = 0;
    set_defaults();
    cfg.start_state = StateAcquire;
    cfg.start_gear = 3'd3;
    cfg.start_band = 5'd21;
    cfg.start_word = 16'(45 * 1024 + 256);
    dco_model = 1'b0;
    div4_period_ps = 800.0;
    early = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1ps;
    check_equal("ACQUIRE start: band in reset", band, 21);
    check_equal("ACQUIRE start: fine in reset", fine_units(fine), 45);
    check_equal("ACQUIRE start: state in reset", state, StateReset);
    check_equal("ACQUIRE start: lock in reset", lock, 0);
    check_equal("ACQUIRE start: cal_fail in reset", cal_fail, 0);
    @(negedge ref_clk);
    rst_n = 1'b1;
    for (int n = 1; n <= 3; n++) begin
      @(posedge ref_clk);
      #1ps;
      check_equal($sformatf("ACQUIRE start: word held at edge %0d", n), dut.word, 45 * 1024 + 256);
      check_equal($sformatf("ACQUIRE start: band held at edge %0d", n), band, 21);
    end
    check_equal("ACQUIRE start: state after edge 3", state, StateAcquire);
    check_equal("ACQUIRE start: gear after edge 3", gear, 3);
    check_equal("ACQUIRE start: bias enabled", bias_en, 1);
    @(posedge ref_clk);
    #1ps;
    check_equal("ACQUIRE start: first decision on edge 4", dut.word, 45 * 1024 + 256 + 16 + 1024);
    step(1'b1);
    check_equal("ACQUIRE start: second decision", dut.word, 45 * 1024 + 256 - 1024);
    check_equal("ACQUIRE start: band unchanged", band, 21);
  endtask

  task automatic track_case();
    set_defaults();
    cfg.start_state = StateTrack;
    cfg.start_gear = 3'd5;
    cfg.start_band = 5'd3;
    dco_model = 1'b0;
    start_core();
    check_equal("TRACK start: state", state, StateTrack);
    check_equal("TRACK start: gear", gear, 5);
    check_equal("TRACK start: band", band, 3);
    step(1'b1);
    check_equal("TRACK start: gear-5 step", dut.word, 32 * 1024 - 8 - 32);
  endtask

  task automatic search_case();
    set_defaults();
    cfg.start_state = StateSearch;
    cfg.start_band = 5'd3;
    dco_model = 1'b0;
    start_core();
    check_equal("SEARCH start: state", state, StateSearch);
    wait_edges(1);
    check_equal("SEARCH start: first trial at band 16", band, 16);
    check_equal("SEARCH start: mid fine", dut.word, 32 * 1024);
  endtask

  // states that cannot be started in give the normal start
  task automatic invalid_case(logic [2:0] start);
    set_defaults();
    cfg.start_state = start;
    cfg.start_band = 5'd3;
    dco_model = 1'b0;
    start_core();
    check_equal($sformatf("start state %0d: RESET", start), state, StateReset);
    wait_edges(1);
    check_equal($sformatf("start state %0d: band 16", start), band, 16);
  endtask

  // the restart command starts again from the start register
  task automatic restart_case();
    set_defaults();
    cfg.start_state = StateTrack;
    cfg.start_gear = 3'd5;
    cfg.lock_window = 7'd16;
    cfg.lock_threshold = 7'd4;
    dco_model = 1'b0;
    div4_period_ps = 800.0;
    start_core();
    for (int n = 0; n < 20; n++) step(n % 2 == 1);
    check_equal("restart: lock before", lock, 1);
    cfg.start_state = StateAcquire;
    cfg.start_gear = 3'd2;
    cfg.start_band = 5'd7;
    cfg.start_word = 16'(20 * 1024);
    restart = 1'b1;
    wait_edges(1);
    restart = 1'b0;
    check_equal("restart: RESET for one edge", state, StateReset);
    check_equal("restart: lock dropped", lock, 0);
    wait_edges(1);
    check_equal("restart: ACQUIRE", state, StateAcquire);
    check_equal("restart: gear 2", gear, 2);
    check_equal("restart: band 7", band, 7);
    check_equal("restart: word", dut.word, 20 * 1024);
    step(1'b0);
    check_equal("restart: first decision in gear 2", dut.word, 20 * 1024 + 512 + 4096);
  endtask

  // the start path keeps the decision-to-DCO latency of the loop logic:
  // fine follows each decision within 1.5 div4_clk cycles
  task automatic latency_case(real period_ps);
    time edge_time;
    int worst = 0;
    int latency;
    set_defaults();
    cfg.start_state = StateAcquire;
    cfg.start_gear = 3'd1;
    cfg.gear_min_cycles = 8'd255;
    cfg.acquire_limit = 16'hffff;
    cfg.start_word = 16'(32 * 1024);
    dco_model = 1'b0;
    div4_period_ps = period_ps;
    start_core();
    for (int n = 1; n <= 50; n++) begin
      step(n % 2 == 0);
      edge_time = $time - 1;
      #(3000ps);
      latency = int'(fine_changed - edge_time);
      if (latency > worst) worst = latency;
    end
    $display("div4_clk period %0.1f ps: worst latency %0d ps after the decision edge", period_ps, worst);
    check($sformatf("latency within 1.5 div4_clk cycles at %0.1f ps", period_ps),
          real'(worst) <= 1.5 * period_ps + 1.0);
  endtask

  initial begin
    acquire_case();
    track_case();
    search_case();
    invalid_case(3'd4);
    invalid_case(3'd5);
    invalid_case(3'd7);
    restart_case();
    latency_case(666.7);
    latency_case(800.0);
    latency_case(1000.0);
    finish_test();
  end

endmodule
