`default_nettype none

module pll_lock_detect
  import pll_pkg::*;
(
  input  logic                ref_clk,
  input  logic                rst_n,
  input  logic                clear,
  input  logic [GearBits-1:0] gear,
  input  logic [7:0]          gear_cycles,
  input  logic signed [7:0]   lock_sum,
  input  logic [IntBits-1:0]  fine_int,
  input  logic [6:0]          lock_window,
  input  logic [6:0]          lock_threshold,
  output logic                lock
);

  logic [7:0] magnitude;
  logic window_full;
  logic centred;
  logic fine_inside;

  // the whole window must hold decisions taken in gear 5
  assign magnitude = lock_sum < 0 ? 8'(-lock_sum) : 8'(lock_sum);
  assign window_full = gear == GearLast && gear_cycles >= {1'b0, lock_window};
  assign centred = magnitude <= {1'b0, lock_threshold};
  assign fine_inside = fine_int != '0 && fine_int != '1;

  // lock holds through excursions of the decision sum; the core clears it
  // on a loss (fine at an end for 64 cycles, or the monitor off)
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) lock <= 1'b0;
    else if (clear) lock <= 1'b0;
    else if (window_full && centred && fine_inside) lock <= 1'b1;
  end

endmodule

`default_nettype wire
