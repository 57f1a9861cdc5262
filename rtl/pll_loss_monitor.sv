`default_nettype none

module pll_loss_monitor
  import pll_pkg::*;
#(
  parameter int unsigned SettleCycles = 4,
  parameter int unsigned WindowCycles = 64,
  parameter int unsigned CountTolerance = 2,
  parameter int unsigned EndCycles = 64
) (
  input  logic                 ref_clk,
  input  logic                 rst_n,
  input  logic                 run,
  input  logic                 armed,
  input  logic [CountBits-1:0] count_now,
  input  logic [CountBits-1:0] target,
  input  logic [IntBits-1:0]   fine_int,
  output logic                 frequency_off,
  output logic                 fine_stuck,
  output logic [CountBits-1:0] last_count
);

  logic [6:0] timer;
  logic [CountBits-1:0] count_start;
  logic [CountBits-1:0] count;
  logic [CountBits-1:0] error;
  logic window_open;
  logic window_close;
  logic [6:0] end_cycles;

  // windows follow each other while armed; the first opens SettleCycles
  // edges after arming, for the codes to reach the DCO
  assign window_open = timer == 7'(SettleCycles - 1);
  assign window_close = timer == 7'(SettleCycles + WindowCycles - 1);
  assign count = count_now - count_start;
  assign error = count > target ? count - target : target - count;
  assign frequency_off = armed && window_close && error > CountBits'(CountTolerance);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      timer <= '0;
      count_start <= '0;
      last_count <= '0;
    end else if (!armed) begin
      timer <= '0;
    end else if (window_close) begin
      timer <= 7'(SettleCycles);
      count_start <= count_now;
      last_count <= count;
    end else begin
      timer <= timer + 1'b1;
      if (window_open) count_start <= count_now;
    end
  end

  // fine integer part at 0 or 63
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) end_cycles <= '0;
    else if (!run || (fine_int != '0 && fine_int != '1)) end_cycles <= '0;
    else if (!fine_stuck) end_cycles <= end_cycles + 7'd1;
  end

  assign fine_stuck = end_cycles >= 7'(EndCycles);

endmodule

`default_nettype wire
