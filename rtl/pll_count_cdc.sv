`default_nettype none

module pll_count_cdc
  import pll_pkg::*;
(
  input  logic                 div4_clk,
  input  logic                 div4_rst_n,
  input  logic                 ref_clk,
  input  logic                 ref_rst_n,
  output logic [CountBits-1:0] count
);

  logic [CountBits-1:0] pulses;
  logic [CountBits-1:0] pulses_next;
  logic [CountBits-1:0] gray;
  logic [CountBits-1:0] gray_sync;

  // free-running div4_clk pulse count, held as Gray code in its own flop
  assign pulses_next = pulses + 1'b1;

  always_ff @(posedge div4_clk or negedge div4_rst_n) begin
    if (!div4_rst_n) begin
      pulses <= '0;
      gray <= '0;
    end else begin
      pulses <= pulses_next;
      gray <= pulses_next ^ (pulses_next >> 1);
    end
  end

  pll_gray_sync #(
    .Width (CountBits)
  ) u_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (gray),
    .q     (gray_sync)
  );

  // a window count is the difference of two samples, modulo 4096
  assign count = gray_to_binary(gray_sync);

endmodule

`default_nettype wire
