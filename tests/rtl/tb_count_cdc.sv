`timescale 1ps / 1fs

module tb_count_cdc;

  `include "tb_common.svh"
  import pll_pkg::*;

  logic ref_clk = 1'b0;
  logic div4_clk = 1'b0;
  logic rst_n = 1'b0;
  logic [11:0] count;
  real div4_period_ps = 800.0;
  bit div4_running = 1'b1;
  int pulses = 0;

  always #(2000ps) ref_clk = !ref_clk;

  initial begin
    #(137ps);
    forever begin
      #(div4_period_ps / 2.0 * 1ps);
      if (div4_running) div4_clk = !div4_clk;
    end
  end

  always @(posedge div4_clk or negedge rst_n) pulses <= rst_n ? pulses + 1 : 0;

  pll_count_cdc u_count (
    .div4_clk   (div4_clk),
    .div4_rst_n (rst_n),
    .ref_clk    (ref_clk),
    .ref_rst_n  (rst_n),
    .count      (count)
  );

  // the Gray flop moves one bit an edge
  logic [11:0] gray_before;
  int gray_faults = 0;
  always @(posedge div4_clk) begin
    gray_before <= u_count.gray;
    #1ps;
    if (rst_n && $countones(u_count.gray ^ gray_before) != 1) gray_faults++;
  end

  // every sample is a value that the counter held within the last three
  // reference cycles, and each 64-cycle difference is 64 * 4000 / period
  task automatic rate_case(real period_ps);
    int samples [$];
    int history [$];
    int bad_values = 0;
    int low;
    int high;
    int window;
    real expected;
    div4_period_ps = period_ps;
    gray_faults = 0;
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    for (int n = 0; n < 200; n++) begin
      @(posedge ref_clk);
      history.push_back(pulses);
      #1ps;
      samples.push_back(int'(count));
      if (history.size() > 4) begin
        low = history[history.size() - 4] % 4096;
        high = history[history.size() - 1] % 4096;
        if (int'(count) < low || int'(count) > high) bad_values++;
      end
    end
    expected = 64.0 * 4000.0 / period_ps;
    check_equal($sformatf("period %0.1f ps: samples outside the counter's recent values", period_ps), bad_values, 0);
    for (int n = 64; n < samples.size(); n += 17) begin
      window = (samples[n] - samples[n - 64] + 4096) % 4096;
      check($sformatf("period %0.1f ps: window %0d counts %0d, expected %0.2f", period_ps, n, window, expected),
            real'(window) >= expected - 1.0 && real'(window) <= expected + 1.0);
    end
    check_equal($sformatf("period %0.1f ps: Gray steps of more than one bit", period_ps), gray_faults, 0);
  endtask

  // a stopped div4_clk counts nothing
  task automatic stopped_case();
    int first;
    div4_running = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1ps;
    first = int'(count);
    repeat (64) @(posedge ref_clk);
    #1ps;
    check_equal("stopped div4_clk: window count", (int'(count) - first + 4096) % 4096, 0);
    div4_running = 1'b1;
  endtask

  initial begin
    // 1.0 to 2.6 GHz, the search's range, and N = 16, 20 and 24 in lock
    rate_case(1000.0);
    rate_case(800.0);
    rate_case(666.667);
    rate_case(384.6);
    rate_case(797.3);
    stopped_case();
    finish_test();
  end

endmodule
