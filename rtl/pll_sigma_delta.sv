module pll_sigma_delta #(
  parameter int unsigned FractionBits = 10
) (
  input  logic                    div4_clk,
  input  logic                    rst_n,
  input  logic [FractionBits-1:0] fraction,
  output logic                    dither
);

  logic [FractionBits-1:0] accumulator;
  logic [FractionBits:0] total;

  // first order: the carry drives the dither unit
  assign total = {1'b0, accumulator} + {1'b0, fraction};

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
