`timescale 1ps / 1fs

module tb_cold_start;

  `include "tb_common.svh"
  `include "tb_core_harness.svh"

  // divider and bang-bang detector around the behavioural DCO: div rises on
  // every (N / 4)th div4_clk rising edge; at a reference rising edge the
  // detector reports early when div rose in the half period before it, and
  // the decision reaches the logic after the reference falling edge
  int divide = 20;
  int div4_edges = 0;
  time div_rise = 0;
  logic decision = 1'b0;
  int searches = 0;
  int lock_edge = 0;
  int reference_edges = 0;

  always @(posedge div4_clk) begin
    div4_edges <= div4_edges + 1;
    if ((div4_edges + 1) % (divide / 4) == 0) div_rise <= $time;
  end

  always @(posedge ref_clk) begin
    decision <= $time - div_rise < RefHalfPeriodPs * 1ps;
    reference_edges <= reference_edges + 1;
  end

  always @(negedge ref_clk) early <= decision;

  always @(posedge ref_clk) if (dut.search_go) searches <= searches + 1;

  int worst_lock = 0;

  task automatic cold_case(string name, int n_select, real f0, real phase_ps);
    int waited;
    logic good;
    set_defaults();
    cfg.n_sel = 2'(n_select);
    divide = 16 + 4 * n_select;
    dco_model = 1'b1;
    dco_f0 = f0;
    div4_extra_ps = phase_ps;
    searches = 0;
    start_core();
    reference_edges = 0;
    wait_state(StateTrack, 2000, waited);
    for (int n = 0; n < 2500 && !lock; n++) wait_edges(1);
    lock_edge = lock ? reference_edges : -1;
    wait_edges(400);
    good = lock_edge > 0 && lock && searches == 1 && cal_fail == 1'b0
           && int'(monitor_count) - 16 * divide <= 1 && 16 * divide - int'(monitor_count) <= 1;
    $display("%s: band %0d, TRACK after %0d edges, lock after %0d edges, %0d search(es), lock %b 400 edges later, monitor %0d",
             name, band, waited, lock_edge, searches, lock, monitor_count);
    if (lock_edge > worst_lock) worst_lock = lock_edge;
    check({name, ": one search, lock held, monitor within 1 count"}, good);
  endtask

  function automatic real f0_for(int band_code, real units, real hz);
    return hz * dco_f0 / dco_hz_at(band_code, units);
  endfunction

  // cold starts with the product registers: every N, and the targets just
  // inside the end bands, each from eight phases of div4_clk
  initial begin
    for (int phase = 0; phase < 8; phase++) begin
      cold_case($sformatf("N = 16, phase %0d", phase), 0, 3.0e9, 250.0 * phase);
      cold_case($sformatf("N = 20, phase %0d", phase), 1, 3.0e9, 250.0 * phase);
      cold_case($sformatf("N = 24, phase %0d", phase), 2, 3.0e9, 250.0 * phase);
      cold_case($sformatf("6 GHz at fine 50 of band 31, phase %0d", phase), 2, f0_for(31, 50.0, 6.0e9),
                250.0 * phase);
      cold_case($sformatf("4 GHz at fine 12 of band 0, phase %0d", phase), 0, f0_for(0, 12.0, 4.0e9),
                250.0 * phase);
    end
    $display("slowest lock: %0d reference edges after the reset release (%0.2f us)", worst_lock,
             real'(worst_lock) * RefPeriodPs * 1.0e-6);
    finish_test();
  end

endmodule
