// pll_core with a reference at 250 MHz and div4_clk from either a fixed
// period or a behavioural DCO driven by the core's own codes
import pll_pkg::*;

localparam int RefHalfPeriodPs = 2000;
localparam real RefPeriodPs = 4000.0;

logic ref_clk = 1'b0;
logic div4_clk = 1'b0;
logic rst_n = 1'b0;
logic early = 1'b0;
config_t cfg;
logic restart = 1'b0;
logic search_restart = 1'b0;

logic bias_en;
logic [4:0] band;
logic [9:0] fine;
logic dither;
logic [1:0] n_sel;
logic lock;
logic cal_fail;
logic [2:0] state;
logic [2:0] gear;
logic deskew_run;
logic [5:0] fine_int;
logic [11:0] search_count;
logic [11:0] monitor_count;

// behavioural DCO: f = f0 * ratio^band * (1 + unit * fine units)
bit dco_model = 1'b0;
real div4_period_ps = 800.0;
real dco_f0 = 3.0e9;
real dco_ratio = 1.035;
real dco_unit = 0.0017;

pll_core dut (.*);

always #(RefHalfPeriodPs * 1ps) ref_clk = !ref_clk;

function automatic int fine_units(logic [9:0] code);
  return 8 * $countones(code[9:3]) + int'(code[2:0]);
endfunction

function automatic real dco_hz_at(int band_code, real units);
  real value = dco_f0;
  for (int step = 0; step < band_code; step++) value = value * dco_ratio;
  return value * (1.0 + dco_unit * units);
endfunction

function automatic real div4_half_ps();
  if (!dco_model) return div4_period_ps / 2.0;
  return 2.0e12 / dco_hz_at(int'(band), real'(fine_units(fine) + int'(dither)));
endfunction

// a test can hold div4_clk once for div4_extra_ps to move its phase
real div4_extra_ps = 0.0;

initial begin
  #(100ps);
  forever begin
    #((div4_half_ps() + div4_extra_ps) * 1ps);
    div4_extra_ps = 0.0;
    div4_clk = !div4_clk;
  end
end

// product reset values
task automatic set_defaults();
  cfg = reset_config();
endtask

// integral gains of the architecture's gear table: 2, 1/2, 1/32, 1/128 and 1/512 u
localparam logic [19:0] KiCodesTable = {4'd1, 4'd3, 4'd5, 4'd9, 4'd11};

// ACQUIRE at gear 3 from the middle codes, with the gear table above, short
// gear counts, gear-5 Kp of 1/16 u and a 16-edge lock window
task automatic set_loop_defaults();
  cfg = reset_config();
  cfg.start_state = StateAcquire;
  cfg.start_gear = 3'd3;
  cfg.ki_codes = KiCodesTable;
  cfg.gear_min_cycles = 8'd8;
  cfg.gear5_kp_select = 2'd0;
  cfg.lock_window = 7'd16;
  cfg.lock_threshold = 7'd4;
endtask

// edges counted from the one that loads the start state
int edge_count = 0;
always @(posedge ref_clk) edge_count <= edge_count + 1;

// hold reset for four edges and release it between edges; returns after
// the edge that loads the start state, so the next edge takes the first
// decision of a loop start
task automatic start_core();
  rst_n = 1'b0;
  repeat (4) @(posedge ref_clk);
  @(negedge ref_clk);
  rst_n = 1'b1;
  do begin
    @(posedge ref_clk);
    #1ps;
  end while (!dut.started);
  edge_count = 0;
endtask

// one decision, changed in the low half of the reference cycle
task automatic step(logic decision);
  if (ref_clk) @(negedge ref_clk);
  early = decision;
  @(posedge ref_clk);
  #1ps;
endtask

// wait until just before the next rising edge, for the word to reach fine
task automatic settle();
  #(2 * RefHalfPeriodPs * 1ps - 500ps);
endtask

task automatic wait_edges(int count);
  repeat (count) @(posedge ref_clk);
  #1ps;
endtask

// wait for a state, at most limit edges; returns the edges waited or -1
task automatic wait_state(logic [2:0] wanted, int limit, output int waited);
  waited = -1;
  for (int n = 0; n < limit; n++) begin
    if (state == wanted) begin
      waited = n;
      return;
    end
    @(posedge ref_clk);
    #1ps;
  end
  if (state == wanted) waited = limit;
endtask
