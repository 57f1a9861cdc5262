// reference at 250 MHz, div4_clk at 1.25 GHz unless a test changes it
localparam int RefHalfPeriodPs = 2000;
int div4_half_period_ps = 400;
int div4_delay_ps = 100;

logic ref_clk = 1'b0;
logic div4_clk = 1'b0;
logic rst_n = 1'b0;
logic early = 1'b0;

logic [4:0] reg_preset_band = 5'd16;
logic [15:0] reg_preset_fine = 16'(32 * 1024);
logic [2:0] reg_start_gear = 3'd3;
logic [7:0] reg_gear_min_cycles = 8'd8;
logic [4:0] reg_shift_threshold = 5'd4;
logic reg_gear5_kp_select = 1'b0;
logic [6:0] reg_lock_window = 7'd16;
logic [6:0] reg_lock_threshold = 7'd4;
logic [1:0] reg_n_sel = 2'd1;
// integral gains of the architecture's gear table: 2, 1/2, 1/32, 1/128 and 1/512 u
localparam logic [19:0] KiCodesTable = {4'd1, 4'd3, 4'd5, 4'd9, 4'd11};
logic [19:0] reg_ki_codes = KiCodesTable;

logic [4:0] band;
logic [9:0] fine;
logic dither;
logic lock;
logic [2:0] gear;
logic [1:0] n_sel;

// running edges since the loop started
int edge_count = 0;

always #(RefHalfPeriodPs * 1ps) ref_clk = !ref_clk;

initial begin
  #(div4_delay_ps * 1ps);
  forever #(div4_half_period_ps * 1ps) div4_clk = !div4_clk;
end

pll_logic dut (.*);

// hold reset for a few cycles, release it and wait for the loop to run;
// the next rising edge takes the first decision
task automatic start_loop();
  rst_n = 1'b0;
  edge_count = 0;
  repeat (4) @(posedge ref_clk);
  @(negedge ref_clk);
  rst_n = 1'b1;
  do begin
    @(posedge ref_clk);
    #1ps;
  end while (!dut.loop_run);
endtask

// one decision: early changes in the low half of the reference cycle, as
// the retimed detector output does, and is taken at the next rising edge
task automatic step(logic decision);
  if (ref_clk) @(negedge ref_clk);
  early = decision;
  @(posedge ref_clk);
  #1ps;
  edge_count++;
endtask

// wait until just before the next rising edge, for the word to reach fine
task automatic settle();
  #(2 * RefHalfPeriodPs * 1ps - 500ps);
endtask

function automatic int fine_units(logic [9:0] code);
  return 8 * $countones(code[9:3]) + int'(code[2:0]);
endfunction
