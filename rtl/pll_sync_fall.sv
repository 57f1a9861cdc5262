`default_nettype none

module pll_sync_fall #(
  parameter int unsigned Width = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [Width-1:0] d,
  output logic [Width-1:0] q
);

  // one flop on the falling edge: its output is read on the next rising
  // edge, so it has half a clock period to resolve
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) q <= '0;
    else q <= d;
  end

endmodule

`default_nettype wire
