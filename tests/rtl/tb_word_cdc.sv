`timescale 1ps / 1ps

module tb_word_cdc;

  `include "tb_common.svh"
  `include "tb_core_harness.svh"

  // the detector resolves at a rising edge and retimes on the falling edge,
  // so the logic takes the decision one reference cycle later; of the
  // 1.5 cycles from decision to DCO change, half a cycle is left here
  localparam int BudgetPs = RefHalfPeriodPs;

  time fine_changed;
  always @(fine) fine_changed <= $time;

  function automatic logic [9:0] encode(logic [15:0] value);
    int units = int'(value[15:10]);
    return {7'((1 << (units / 8)) - 1), 3'(units % 8)};
  endfunction

  // gear 1 moves the integer part on every edge; a half period one
  // picosecond off the exact ratio slides the phase of div4_clk through a
  // whole period in about 250 edges
  task automatic latency_case(string name, int half_period_ps, bit known_miss);
    time edge_time;
    logic [15:0] word;
    int latency;
    int worst = 0;
    int late = 0;
    int missed = 0;
    div4_period_ps = 2.0 * real'(half_period_ps);
    cfg.start_word = 16'(32 * 1024);
    cfg.start_gear = 3'd1;
    cfg.gear_min_cycles = 8'd255;
    start_core();
    for (int n = 1; n <= 300; n++) begin
      step(n % 2 == 0);
      edge_time = $time - 1;
      word = dut.word;
      settle();
      if (fine != encode(word) || dut.fraction != word[9:0]) missed++;
      latency = int'(fine_changed - edge_time);
      if (latency > worst) worst = latency;
      if (latency > BudgetPs) late++;
    end
    $display("%s: worst latency %0d ps (%0.2f reference cycle, %0.2f div4_clk cycles), %0d of 300 edges over %0d ps",
             name, worst, real'(worst) / real'(2 * RefHalfPeriodPs), real'(worst) / real'(2 * half_period_ps),
             late, BudgetPs);
    check_equal({name, ": words not delivered within the cycle"}, missed, 0);
    check({name, ": within two div4_clk cycles"}, worst <= 2 * 2 * half_period_ps);
    if (known_miss) check_known_miss({name, ": every edge within the latency budget"}, late == 0);
    else check_equal({name, ": edges over the latency budget"}, late, 0);
  endtask

  initial begin
    set_loop_defaults();
    latency_case("div4_clk 1.5 GHz", 333, 1'b0);
    latency_case("div4_clk 1.25 GHz", 399, 1'b0);
    latency_case("div4_clk 1.0 GHz", 499, 1'b0);
    finish_test();
  end

endmodule
