`timescale 1ps / 1fs

module tb_apb;

  `include "tb_common.svh"
  import pll_pkg::*;

  `include "pll_top_signals.svh"
  real div4_period_ps = 800.0;

  pll_top dut (.*);

  always #(2000ps) ref_clk = !ref_clk;

  initial begin
    #(100ps);
    forever begin
      #(div4_period_ps / 2.0 * 1ps);
      div4_clk = !div4_clk;
    end
  end

  typedef struct {
    string name;
    logic [7:0] address;
    logic [31:0] writable;
    logic [31:0] reset_value;
  } register_t;

  // read-write registers: address, bits that hold a value, product reset value
  register_t registers [9] = '{
    '{"CTRL", 8'h00, 32'h0000_0007, 32'h0000_0005},
    '{"START", 8'h04, 32'h07FF_FFFF, 32'h0400_0408},
    '{"KI", 8'h08, 32'h000F_FFFF, 32'h0003_449B},
    '{"GEAR", 8'h0C, 32'hFFFF_7FFF, 32'h01C2_4428},
    '{"LOCK", 8'h10, 32'h001F_FFFF, 32'h0008_0840},
    '{"SEARCH", 8'h14, 32'h0000_FFFF, 32'h0000_1530},
    '{"OVERRIDE", 8'h18, 32'h007F_FFFF, 32'h0040_0020},
    '{"DELAY_A", 8'h1C, 32'h000F_FFFF, 32'h0000_0000},
    '{"DESKEW", 8'h28, 32'h0000_01F1, 32'h0000_0061}
  };

  localparam logic [7:0] AddrStatus = 8'h20;
  localparam logic [7:0] AddrCount = 8'h24;
  localparam logic [7:0] AddrDeskewStatus = 8'h2C;

  task automatic apb_write(logic [7:0] address, logic [31:0] data, output logic error);
    @(negedge ref_clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge ref_clk);
    penable = 1'b1;
    @(posedge ref_clk);
    error = pslverr;
    check($sformatf("write 0x%02h: pready", address), pready);
    #1ps;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(logic [7:0] address, output logic [31:0] data, output logic error);
    @(negedge ref_clk);
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(negedge ref_clk);
    penable = 1'b1;
    @(posedge ref_clk);
    data = prdata;
    error = pslverr;
    check($sformatf("read 0x%02h: pready", address), pready);
    #1ps;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  function automatic logic [31:0] status_of_ports();
    return {11'd0, 1'b0, bias_en, cal_fail, lock, dut.u_core.fine_int, band, gear, state};
  endfunction

  task automatic reset_all();
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
  endtask

  task automatic wait_state(logic [2:0] wanted, int limit);
    for (int n = 0; n < limit && state != wanted; n++) @(posedge ref_clk);
    #1ps;
  endtask

  task automatic check_reset_values(string when);
    logic [31:0] data;
    logic error;
    foreach (registers[index]) begin
      apb_read(registers[index].address, data, error);
      check_equal($sformatf("%s: %s reset value", when, registers[index].name), data, registers[index].reset_value);
      check_equal($sformatf("%s: %s read error", when, registers[index].name), error, 0);
    end
  endtask

  task automatic read_write_case();
    logic [31:0] data;
    logic error;
    logic [31:0] patterns [4] = '{32'hFFFF_FFFF, 32'h0000_0000, 32'hA5A5_A5A5, 32'h5A5A_5A5A};
    foreach (registers[index]) begin
      foreach (patterns[p]) begin
        apb_write(registers[index].address, patterns[p], error);
        check_equal($sformatf("%s write 0x%08h: error", registers[index].name, patterns[p]), error, 0);
        apb_read(registers[index].address, data, error);
        check_equal($sformatf("%s read after 0x%08h", registers[index].name, patterns[p]), data,
                    patterns[p] & registers[index].writable);
      end
      // the other registers keep their values
      foreach (registers[other]) begin
        if (other == index) continue;
        apb_read(registers[other].address, data, error);
        check_equal($sformatf("%s after writes to %s", registers[other].name, registers[index].name), data,
                    registers[other].reset_value);
      end
      apb_write(registers[index].address, registers[index].reset_value, error);
    end
  endtask

  task automatic unmapped_case();
    logic [31:0] data;
    logic error;
    logic [7:0] addresses [8] = '{8'h30, 8'h34, 8'h40, 8'h80, 8'hFC, 8'h01, 8'h02, 8'h07};
    foreach (addresses[index]) begin
      apb_read(addresses[index], data, error);
      check_equal($sformatf("read 0x%02h: pslverr", addresses[index]), error, 1);
      apb_write(addresses[index], 32'hFFFF_FFFF, error);
      check_equal($sformatf("write 0x%02h: pslverr", addresses[index]), error, 1);
    end
    check_reset_values("after unmapped writes");
    apb_read(AddrStatus, data, error);
    check_equal("STATUS: no error", error, 0);
    apb_read(AddrCount, data, error);
    check_equal("COUNT: no error", error, 0);
    apb_read(AddrDeskewStatus, data, error);
    check_equal("DESKEW_STATUS: no error", error, 0);
  endtask

  // a div4_clk at 2 GHz is fast at every band and fine code: the search fails
  task automatic status_case();
    logic [31:0] data;
    logic [31:0] previous;
    logic error;
    div4_period_ps = 500.0;
    reset_all();
    apb_read(AddrStatus, data, error);
    check_equal("STATUS in RESET", data, 32'h0009_0408);
    check_equal("STATUS in RESET matches the ports", data, status_of_ports());
    wait_state(StateSearch, 100);
    wait_edges(80);
    apb_read(AddrCount, data, error);
    check_equal("COUNT: first trial count", data[11:0], 512);
    check_equal("COUNT: monitor count before any loop", data[27:16], 0);
    wait_state(StateFail, 700);
    apb_read(AddrStatus, previous, error);
    check_equal("STATUS in FAIL matches the ports", previous, status_of_ports());
    check_equal("STATUS in FAIL: state", previous[2:0], StateFail);
    check_equal("STATUS in FAIL: cal_fail", previous[18], 1);
    check_equal("STATUS in FAIL: band", previous[10:6], 0);
    check_equal("STATUS in FAIL: fine", previous[16:11], 0);
    apb_write(AddrStatus, 32'hFFFF_FFFF, error);
    check_equal("write to STATUS: no error", error, 0);
    apb_read(AddrStatus, data, error);
    check_equal("write to STATUS ignored", data, previous);
    apb_read(AddrCount, previous, error);
    apb_write(AddrCount, 32'hFFFF_FFFF, error);
    apb_read(AddrCount, data, error);
    check_equal("write to COUNT ignored", data, previous);

    // any write to CTRL in FAIL reruns the search
    apb_write(8'h00, 32'h0000_0005, error);
    wait_edges(2);
    check_equal("CTRL write in FAIL: SEARCH", state, StateSearch);
    check_equal("CTRL write in FAIL: cal_fail cleared", cal_fail, 0);
  endtask

  task automatic wait_edges(int count);
    repeat (count) @(posedge ref_clk);
    #1ps;
  endtask

  task automatic ctrl_case();
    logic [31:0] data;
    logic error;
    div4_period_ps = 800.0;
    reset_all();
    wait_state(StateSearch, 100);
    wait_edges(100);
    check("in the second trial, off band 16", band != 16);

    // the same N changes nothing
    apb_write(8'h00, 32'h0000_0005, error);
    wait_edges(2);
    check("same N: search goes on", band != 16 && dut.u_core.u_search.trial == 3'd1);

    // a new N restarts the search from its first trial
    apb_write(8'h00, 32'h0000_0006, error);
    check_equal("new N: n_sel", n_sel, 2);
    wait_edges(2);
    check_equal("new N: first trial", dut.u_core.u_search.trial, 0);
    check_equal("new N: band 16", band, 16);

    // restart from the START register, here ACQUIRE at gear 4
    apb_write(8'h04, {5'd0, 16'(40 * 1024), 5'd9, 3'd4, StateAcquire}, error);
    apb_write(8'h00, 32'h0000_0016, error);
    check_equal("restart: held after the write edge", dut.u_core.run, 0);
    wait_edges(1);
    check_equal("restart: held after the next edge", dut.u_core.run, 0);
    wait_edges(1);
    check_equal("restart: running after the second edge", dut.u_core.run, 1);
    check_equal("restart: START word before the first decision", dut.u_core.word, 40 * 1024);
    apb_read(8'h00, data, error);
    check_equal("restart reads 0", data, 32'h0000_0006);
    check_equal("restart: ACQUIRE", state, StateAcquire);
    check_equal("restart: gear 4", gear, 4);
    check_equal("restart: band 9", band, 9);

    // open-loop codes
    apb_write(8'h18, {9'd0, 16'(17 * 1024), 1'b1, 5'd27, 1'b1}, error);
    wait_edges(3);
    check_equal("override: band", band, 27);
    check_equal("override: fine", 8 * $countones(fine[9:3]) + int'(fine[2:0]), 17);
    apb_write(8'h18, 32'h0040_0020, error);
    wait_edges(3);
    check_equal("override off: band", band, 9);
  endtask

  // load toggles and code changes of both lines, counted on every edge
  int toggles_a = 0;
  int toggles_b = 0;
  int changes_b = 0;
  int last_toggle_a = -100;
  int hold_faults_a = 0;
  int edge_index = 0;
  logic [19:0] seen_a = 20'h0_0000;
  logic [19:0] seen_b = 20'h0_0004;
  logic seen_load_a = 1'b0;
  logic seen_load_b = 1'b0;

  always @(posedge ref_clk) begin
    #1ps;
    edge_index++;
    if ({fine_a, coarse_a} != seen_a && edge_index - last_toggle_a <= 4) hold_faults_a++;
    if (load_a != seen_load_a) begin
      toggles_a++;
      last_toggle_a = edge_index;
    end
    if (load_b != seen_load_b) toggles_b++;
    if ({fine_b, coarse_b} != seen_b) changes_b++;
    seen_a = {fine_a, coarse_a};
    seen_b = {fine_b, coarse_b};
    seen_load_a = load_a;
    seen_load_b = load_b;
  end

  // DELAY_A reaches line A as a held code with one toggle after it; a second
  // write soon after waits until the first code has been held 4 edges
  task automatic delay_a_case();
    logic [31:0] data;
    logic error;
    int toggles_before;
    reset_all();
    check_equal("after reset: coarse_a", coarse_a, 0);
    check_equal("after reset: fine_a", fine_a, 0);
    check_equal("after reset: one hand-over of the reset code", load_a, 1);
    toggles_before = toggles_a;
    apb_write(8'h1C, {12'd0, 16'h00FF, 4'd9}, error);
    apb_write(8'h1C, {12'd0, 16'h0FFF, 4'd2}, error);
    wait_edges(12);
    check_equal("DELAY_A: coarse_a", coarse_a, 2);
    check_equal("DELAY_A: fine_a", fine_a, 16'h0FFF);
    check_equal("DELAY_A: two toggles", toggles_a - toggles_before, 2);
    check_equal("DELAY_A: codes held 4 edges after each toggle", hold_faults_a, 0);
    apb_read(8'h1C, data, error);
    check_equal("DELAY_A read back", data, 32'h0000_FFF2);
    apb_write(8'h1C, 32'h0000_0000, error);
    wait_edges(8);
  endtask

  // without lock the controller holds B at its reset code, with no toggle,
  // whatever the comparator says and with deskew enabled
  task automatic deskew_without_lock_case();
    logic [31:0] data;
    logic error;
    reset_all();
    toggles_b = 0;
    changes_b = 0;
    for (int n = 0; n < 400; n++) begin
      @(negedge ref_clk);
      skew_early = n % 3 == 0;
    end
    check_equal("no lock: lock low", lock, 0);
    check_equal("no lock: B toggles", toggles_b, 0);
    check_equal("no lock: B changes", changes_b, 0);
    check_equal("no lock: swap", swap, 0);
    apb_read(AddrDeskewStatus, data, error);
    check_equal("DESKEW_STATUS at reset", data, 32'h0000_0004);
    apb_read(8'h28, data, error);
    check_equal("DESKEW enabled at reset", data[0], 1);
    apb_write(AddrDeskewStatus, 32'hFFFF_FFFF, error);
    apb_read(AddrDeskewStatus, data, error);
    check_equal("write to DESKEW_STATUS ignored", data, 32'h0000_0004);

    // the status follows the controller
    apb_write(8'h28, 32'h0000_0101, error);
    check_equal("DESKEW: carry fine reaches the controller", dut.u_deskew.carry_fine, 16);
    apb_read(AddrDeskewStatus, data, error);
    check_equal("DESKEW_STATUS matches the controller", data,
                {6'd0, dut.u_deskew.at_end, dut.u_deskew.converged, dut.u_deskew.state, swap, fine_b, coarse_b});
    apb_write(8'h28, 32'h0000_0061, error);
  endtask

  initial begin
    reset_all();
    check_equal("n_sel after reset", n_sel, 1);
    check_equal("bias_en after reset", bias_en, 1);
    check_reset_values("after reset");
    read_write_case();
    reset_all();
    unmapped_case();
    status_case();
    ctrl_case();
    delay_a_case();
    deskew_without_lock_case();
    finish_test();
  end

endmodule
