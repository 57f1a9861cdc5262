`timescale 1ps / 1fs

module tb_delay_start;

  `include "tb_common.svh"
  import pll_pkg::*;

  `include "pll_top_signals.svh"

  localparam logic [7:0] AddrDelayA = 8'h1C;

  pll_top dut (.*);

  always #(2000ps) ref_clk = !ref_clk;
  always #(400ps) div4_clk = !div4_clk;

  // toggles of load_a and falls of delay_start, and whether a toggle came while the lines were started
  int load_toggles = 0;
  int start_falls = 0;
  int toggles_in_start = 0;
  always @(load_a) begin
    load_toggles++;
    if (delay_start !== 1'b0) toggles_in_start++;
  end
  always @(negedge delay_start) start_falls++;

  task automatic write_delay_a(logic [3:0] coarse, logic [15:0] thermometer);
    @(negedge ref_clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = AddrDelayA;
    pwdata = {12'd0, thermometer, coarse};
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic check_reset_codes(string name);
    check_equal({name, ": delay_start high"}, delay_start, 1);
    check_equal({name, ": coarse_a at its reset code"}, coarse_a, ResetDelayCoarseA);
    check_equal({name, ": fine_a at its reset code"}, fine_a, ResetDelayFineA);
    check_equal({name, ": coarse_b at its reset code"}, coarse_b, ResetDelayCoarseB);
    check_equal({name, ": fine_b at its reset code"}, fine_b, ResetDelayFineB);
  endtask

  initial begin
    // power-up: reset held from time zero; the flops take their reset values on the first edge
    #(1ps);
    check_equal("at time zero: delay_start high", delay_start, 1);
    @(posedge ref_clk);
    #(1ps);
    load_toggles = 0;
    toggles_in_start = 0;
    check_reset_codes("first edge in reset");
    repeat (3) @(posedge ref_clk);
    #(1ps);
    check_reset_codes("four edges into reset");
    check_equal("no load toggle in reset", load_toggles, 0);

    // release between edges: start falls on the second edge, then A's code is handed over once
    @(negedge ref_clk);
    rst_n = 1'b1;
    @(posedge ref_clk);
    #(1ps);
    check_equal("first edge after release: still started", delay_start, 1);
    @(posedge ref_clk);
    #(1ps);
    check_equal("second edge after release: start released", delay_start, 0);
    check_equal("second edge after release: no toggle yet", load_toggles, 0);
    repeat (8) @(posedge ref_clk);
    #(1ps);
    check_equal("one hand-over of the reset code", load_toggles, 1);
    check_equal("no toggle while started", toggles_in_start, 0);
    check_equal("start fell once", start_falls, 1);

    // a new code for A moves the pins and toggles load with start low
    write_delay_a(4'd9, 16'h07FF);
    repeat (8) @(posedge ref_clk);
    #(1ps);
    check_equal("written code: coarse_a", coarse_a, 9);
    check_equal("written code: fine_a", fine_a, 16'h07FF);
    check_equal("written code: second toggle", load_toggles, 2);
    check_equal("written code: start stays low", delay_start, 0);

    // a reset in mid-run raises start at once, without a clock edge, with the reset codes on the pins
    @(posedge ref_clk);
    #(700ps);
    rst_n = 1'b0;
    #(1ps);
    check_reset_codes("asynchronous reset");
    #(1000ps);
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    #(1ps);
    check_equal("after the second release: start released", delay_start, 0);
    check_equal("after the second release: start fell twice in all", start_falls, 2);
    check_equal("no toggle while started, in all", toggles_in_start, 0);
    finish_test();
  end

endmodule
