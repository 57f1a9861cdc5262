`default_nettype none

module pll_word_cdc
  import pll_pkg::*;
(
  input  logic  ref_clk,
  input  logic  ref_rst_n,
  input  word_t word_next,
  output word_t word,
  input  logic  div4_clk,
  input  logic  div4_rst_n,
  output logic  load
);

  logic toggle;
  logic toggle_sync;
  logic toggle_seen;
  logic running;

  // source side: the word is held for a whole reference cycle. Its bus
  // reaches the div4_clk flops through the fine decode and has half a
  // div4_clk cycle to settle before the toggle is taken, so it is a
  // max-delay path, not a synchronous one.
  always_ff @(posedge ref_clk) begin
    word <= word_next;
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) toggle <= 1'b0;
    else toggle <= !toggle;
  end

  // destination side: the toggle moves just after a reference edge, which in
  // lock lies on a div4_clk rising edge, so it is taken on the falling edge
  // and used on the next rising edge
  pll_sync_fall u_toggle_sync (
    .clk   (div4_clk),
    .rst_n (div4_rst_n),
    .d     (toggle),
    .q     (toggle_sync)
  );

  always_ff @(posedge div4_clk or negedge div4_rst_n) begin
    if (!div4_rst_n) begin
      toggle_seen <= 1'b0;
      running <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;
      running <= 1'b1;
    end
  end

  // until this domain leaves reset the word is sampled on every edge; it is
  // still the static preset then, because the loop takes its first decision
  // on the fourth reference edge after rst_n rises
  //
  // The load and word paths to the fine and fraction registers are timed at
  // the lock rate (div4_clk 1.75 GHz, half a period 285.7 ps), not at the
  // band search's top rate. The word only changes near the lock rate,
  // because SEARCH holds mid fine while it moves the band, loads a fine end
  // only when the target lies beyond that band, and enters at band 16
  // (about 5.1 GHz at ff).
  assign load = !running || toggle_sync != toggle_seen;

endmodule

`default_nettype wire
