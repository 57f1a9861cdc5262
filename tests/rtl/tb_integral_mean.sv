`timescale 1ps / 1ps

module tb_integral_mean;

  `include "tb_common.svh"
  `include "tb_core_harness.svh"

  // six late and two early decisions centre the sum at 4 on edge 8, so the
  // shift comes on edge 9 and averages the values after edges 1 to 8
  task automatic shift_case(string name, logic [2:0] start_gear, int preset_lsb, int ki_lsb,
                            int mean_lsb, int kp_next_lsb);
    int integral [9];
    cfg.start_gear = start_gear;
    cfg.start_word = 16'(preset_lsb);
    cfg.gear_min_cycles = 8'd8;
    start_core();
    check_equal({name, " integral at start"}, dut.u_filter.integral, preset_lsb);

    integral[0] = preset_lsb;
    for (int n = 1; n <= 8; n++) begin
      step(n > 6);
      integral[n] = integral[n-1] + (n > 6 ? -ki_lsb : ki_lsb);
      check_equal($sformatf("%s integral after edge %0d", name, n), dut.u_filter.integral, integral[n]);
    end
    check_equal({name, " gear before the shift"}, gear, start_gear);

    step(1'b0);
    check_equal({name, " gear after edge 9"}, gear, start_gear + 1);
    check_equal({name, " integral after the shift"}, dut.u_filter.integral, mean_lsb);
    check_equal({name, " word after the shift"}, dut.word, mean_lsb + kp_next_lsb);
  endtask

  initial begin
    set_loop_defaults();
    // 20.0 u in gear 2 (Ki 1/2 u): values 20.5 to 23.0, then 22.5 and 22.0,
    // mean 21.875 u; a window one edge early gives 21.625 u
    shift_case("gear 2", 3'd2, 20 * 1024, 512, 22400, 1024);

    // 10.0 u in gear 1 (Ki 2 u): mean 17.5 u, next Kp 4 u
    shift_case("gear 1", 3'd1, 10 * 1024, 2048, 17920, 4096);

    // 40.0 u in gear 3 (Ki 1/32 u): mean 40.1171875 u, next Kp 1/4 u
    shift_case("gear 3", 3'd3, 40 * 1024, 32, 41080, 256);

    finish_test();
  end

endmodule
