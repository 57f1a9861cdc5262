`timescale 1ps / 1ps

module tb_fine_encoder;

  `include "tb_common.svh"

  logic div4_clk = 1'b0;
  logic rst_n = 1'b0;
  logic load = 1'b0;
  logic [15:0] word = '0;
  logic [9:0] fine;
  logic [9:0] fraction;
  logic dither;

  always #400ps div4_clk = !div4_clk;

  pll_fine_encoder u_fine (
    .div4_clk (div4_clk),
    .load     (load),
    .word     (word),
    .fine     (fine),
    .fraction (fraction)
  );

  pll_sigma_delta #(
    .FractionBits (10)
  ) u_sigma_delta (
    .div4_clk (div4_clk),
    .rst_n    (rst_n),
    .fraction (fraction),
    .dither   (dither)
  );

  task automatic load_word(logic [15:0] value);
    @(negedge div4_clk);
    word = value;
    load = 1'b1;
    @(negedge div4_clk);
    load = 1'b0;
  endtask

  task automatic encode_case(int units, logic [9:0] expected);
    load_word(16'(units << 10) | 16'd777);
    check_equal($sformatf("fine for %0d u", units), fine, expected);
  endtask

  task automatic duty_case(int fraction_lsb);
    int ones;
    load_word(16'(20 << 10) | 16'(fraction_lsb));
    // one cycle for the fraction to reach the dither flop
    @(negedge div4_clk);
    ones = 0;
    for (int cycle = 0; cycle < 1024; cycle++) begin
      @(negedge div4_clk);
      ones += int'(dither);
    end
    check_equal($sformatf("dither ones in 1024 cycles for fraction %0d", fraction_lsb), ones, fraction_lsb);
  endtask

  initial begin
    repeat (3) @(negedge div4_clk);
    rst_n = 1'b1;

    // thermometer units low bits first, then the binary 4u, 2u, 1u
    encode_case(0, 10'b0000000_000);
    encode_case(7, 10'b0000000_111);
    encode_case(8, 10'b0000001_000);
    encode_case(13, 10'b0000001_101);
    encode_case(30, 10'b0000111_110);
    encode_case(45, 10'b0011111_101);
    encode_case(56, 10'b1111111_000);
    encode_case(63, 10'b1111111_111);
    for (int units = 0; units < 64; units++) begin
      load_word(16'(units << 10));
      check_equal($sformatf("thermometer units for %0d u", units), $countones(fine[9:3]), units / 8);
      check($sformatf("thermometer filled from fine[3] for %0d u", units), fine[9:3] == 7'((1 << (units / 8)) - 1));
      check_equal($sformatf("binary part for %0d u", units), fine[2:0], units % 8);
      check_equal($sformatf("total units for %0d u", units), 8 * $countones(fine[9:3]) + fine[2:0], units);
    end

    // load is a strobe: a new word without it changes nothing
    word = 16'(5 << 10);
    repeat (4) @(negedge div4_clk);
    check_equal("fine holds without load", fine, 10'b1111111_111);

    duty_case(0);
    duty_case(1);
    duty_case(341);
    duty_case(512);
    duty_case(777);
    duty_case(1023);

    finish_test();
  end

endmodule
