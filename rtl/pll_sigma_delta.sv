`default_nettype none

module pll_sigma_delta #(
  parameter int unsigned FractionBits = 10
) (
  input  logic                    div4_clk,
  input  logic                    rst_n,
  input  logic [FractionBits-1:0] fraction,
  output logic                    dither
);

  localparam int unsigned LowBits = FractionBits / 2;
  localparam int unsigned HighBits = FractionBits - LowBits;

  logic [FractionBits-1:0] accumulator;
  logic [FractionBits:0] total;
  logic [LowBits:0] low;

  // Synthesis turns one 10-bit sum into a ripple that misses a div4_clk
  // period at the band search's top rate, so the upper half is formed for
  // both carries and selected. keep stops the two sums being merged again.
  (* keep *) logic [HighBits:0] high_plain;
  (* keep *) logic [HighBits:0] high_carry;

  // first order: the carry drives the dither unit
  assign low = {1'b0, accumulator[LowBits-1:0]} + {1'b0, fraction[LowBits-1:0]};
  assign high_plain = {1'b0, accumulator[FractionBits-1:LowBits]} + {1'b0, fraction[FractionBits-1:LowBits]};
  assign high_carry = {1'b0, accumulator[FractionBits-1:LowBits]} + {1'b0, fraction[FractionBits-1:LowBits]}
                    + (HighBits+1)'(1);
  assign total = {low[LowBits] ? high_carry : high_plain, low[LowBits-1:0]};

  always_ff @(posedge div4_clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      dither <= 1'b0;
    end else begin
      accumulator <= total[FractionBits-1:0];
      dither <= total[FractionBits];
    end
  end

endmodule

`default_nettype wire
