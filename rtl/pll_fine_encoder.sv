`default_nettype none

module pll_fine_encoder
  import pll_pkg::*;
(
  input  logic                div4_clk,
  input  logic                load,
  input  word_t               word,
  output logic [FineBits-1:0] fine,
  output logic [FracBits-1:0] fraction
);

  logic [IntBits-1:0] fine_int;
  logic [6:0] thermometer;

  // seven 8u units filled from fine[3] up, then 4u, 2u and 1u
  assign fine_int = word[WordBits-1:FracBits];

  always_comb begin
    for (int unit = 0; unit < 7; unit++) begin
      thermometer[unit] = 3'(unit) < fine_int[5:3];
    end
  end

  // no reset: loaded on every edge while the domain is held in reset
  always_ff @(posedge div4_clk) begin
    if (load) begin
      fine <= {thermometer, fine_int[2:0]};
      fraction <= word[FracBits-1:0];
    end
  end

endmodule

`default_nettype wire
