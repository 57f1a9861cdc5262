`timescale 1ps / 1ps

module tb_pi_filter;

  `include "tb_common.svh"
  `include "tb_core_harness.svh"

  task automatic preset_case();
    cfg.start_band = 5'd21;
    cfg.start_word = 16'd46336;
    cfg.start_gear = 3'd4;
    cfg.n_sel = 2'd2;
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1ps;
    check_equal("band during reset", band, 21);
    check_equal("fine during reset (45 u)", fine, 10'b0011111_101);
    check_equal("dither during reset", dither, 0);
    check_equal("lock during reset", lock, 0);
    check_equal("n_sel", n_sel, 2);
    start_core();
    check_equal("band at start", band, 21);
    check_equal("gear at start", gear, 4);
    check_equal("integral at start", dut.u_filter.integral, 46336);
    check_equal("word at start", dut.word, 46336);
    step(1'b0);
    settle();
    check_equal("band after the first decision", band, 21);
    check_equal("word after the first decision", dut.word, 46336 + 8 + 256);
    check_equal("fine after the first decision", fine, 10'b0011111_101);
  endtask

  // early lowers the word, late raises it, in gear 3 (Kp 1 u, Ki 1/32 u)
  task automatic direction_case();
    cfg.start_word = 16'(32 * 1024);
    cfg.start_gear = 3'd3;
    cfg.gear_min_cycles = 8'd255;
    start_core();
    step(1'b1);
    check_equal("early: integral", dut.u_filter.integral, 32768 - 32);
    check_equal("early: word", dut.word, 32768 - 32 - 1024);
    settle();
    check_equal("early: fine (30 u)", fine, 10'b0000111_110);
    step(1'b0);
    check_equal("late: integral", dut.u_filter.integral, 32768);
    check_equal("late: word", dut.word, 32768 + 1024);
    settle();
    check_equal("late: fine (33 u)", fine, 10'b0001111_001);
    step(1'b0);
    check_equal("late again: integral", dut.u_filter.integral, 32768 + 32);
    check_equal("late again: word", dut.word, 32768 + 32 + 1024);
  endtask

  // a gear's integral step follows its code in the register, and no other gear's
  task automatic ki_code_case();
    cfg.start_word = 16'(32 * 1024);
    cfg.start_gear = 3'd3;
    cfg.gear_min_cycles = 8'd255;
    cfg.ki_codes = {4'd1, 4'd3, 4'd4, 4'd9, 4'd11};
    start_core();
    step(1'b1);
    check_equal("gear 3 code 4: early integral", dut.u_filter.integral, 32768 - 16);
    step(1'b0);
    step(1'b0);
    check_equal("gear 3 code 4: late twice", dut.u_filter.integral, 32768 + 16);
    cfg.ki_codes = {4'd2, 4'd6, 4'd5, 4'd9, 4'd11};
    cfg.start_gear = 3'd5;
    start_core();
    step(1'b1);
    check_equal("gear 5 code 2: early integral", dut.u_filter.integral, 32768 - 4);
    cfg.ki_codes = KiCodesTable;
  endtask

  task automatic gear5_case(logic [1:0] kp_select, int kp_lsb);
    cfg.start_word = 16'(32 * 1024);
    cfg.start_gear = 3'd5;
    cfg.gear5_kp_select = kp_select;
    start_core();
    step(1'b1);
    check_equal($sformatf("gear 5 select %0d: early word", kp_select), dut.word, 32768 - 2 - kp_lsb);
    step(1'b0);
    check_equal($sformatf("gear 5 select %0d: late word", kp_select), dut.word, 32768 + kp_lsb);
  endtask

  // the proportional step near an end shrinks to the distance from the integral to that end
  function automatic int kp_near_end(int integral, int kp);
    int room = integral < 64512 - integral ? integral : 64512 - integral;
    return kp > room ? room : kp;
  endfunction

  // gear 1 (Kp 24 u, Ki 2 u) driven into both ends
  task automatic clamp_case();
    int integral;
    int word;
    int dither_count;
    cfg.start_word = 16'(1024);
    cfg.start_gear = 3'd1;
    cfg.gear_min_cycles = 8'd255;
    start_core();
    for (int n = 1; n <= 4; n++) begin
      step(1'b1);
      check_equal($sformatf("low end: integral after edge %0d", n), dut.u_filter.integral, 0);
      check_equal($sformatf("low end: word after edge %0d", n), dut.word, 0);
    end
    settle();
    check_equal("low end: fine", fine, 0);
    for (int n = 1; n <= 40; n++) begin
      step(1'b0);
      integral = 2048 * n > 64512 ? 64512 : 2048 * n;
      word = integral + kp_near_end(integral, 24576);
      check_equal($sformatf("high end: integral after edge %0d", n), dut.u_filter.integral, integral);
      check_equal($sformatf("high end: word after edge %0d", n), dut.word, word);
    end
    dither_count = 0;
    for (int cycle = 0; cycle < 64; cycle++) begin
      @(posedge div4_clk);
      #1ps;
      dither_count += int'(dither);
    end
    check_equal("high end: fine (63 u)", fine, 10'b1111111_111);
    check_equal("high end: dither", dither_count, 0);
    step(1'b1);
    check_equal("back from the high end: word 61 - 2 u", dut.word, 59 * 1024);
  endtask

  initial begin
    set_loop_defaults();
    preset_case();
    direction_case();
    ki_code_case();
    gear5_case(2'd0, 64);
    gear5_case(2'd1, 128);
    gear5_case(2'd2, 32);
    gear5_case(2'd3, 16);
    clamp_case();
    finish_test();
  end

endmodule
