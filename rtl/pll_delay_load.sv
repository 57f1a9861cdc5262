`default_nettype none

module pll_delay_load
  import pll_pkg::*;
#(
  parameter logic [CoarseBits-1:0]      ResetCoarse = ResetDelayCoarseA,
  parameter logic [ThermometerBits-1:0] ResetFine = ResetDelayFineA
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic [CoarseBits-1:0]      coarse_in,
  input  logic [ThermometerBits-1:0] fine_in,
  output logic [CoarseBits-1:0]      coarse,
  output logic [ThermometerBits-1:0] fine,
  output logic                       load
);

  // a new code is presented on one edge and handed over by a toggle on the
  // next, then held; the reset code is handed over once after reset, because
  // the line keeps whatever code it last applied
  logic pending;
  logic [2:0] hold;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= ResetCoarse;
      fine <= ResetFine;
      load <= 1'b0;
      pending <= 1'b1;
      hold <= '0;
    end else if (pending) begin
      load <= !load;
      pending <= 1'b0;
      hold <= 3'(DelayHoldCycles);
    end else if (hold != '0) begin
      hold <= hold - 3'd1;
    end else if (coarse_in != coarse || fine_in != fine) begin
      coarse <= coarse_in;
      fine <= fine_in;
      pending <= 1'b1;
    end
  end

endmodule

`default_nettype wire
