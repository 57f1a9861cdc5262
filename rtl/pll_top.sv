`default_nettype none

module pll_top
  import pll_pkg::*;
(
  input  logic        ref_clk,
  input  logic        div4_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        bias_en,
  output logic [4:0]  band,
  output logic [9:0]  fine,
  output logic        dither,
  output logic [1:0]  n_sel,
  output logic        lock,
  output logic        cal_fail,
  output logic [2:0]  state,
  output logic [2:0]  gear,
  input  logic        skew_early,
  output logic        swap,
  output logic [3:0]  coarse_a,
  output logic [15:0] fine_a,
  output logic        load_a,
  output logic [3:0]  coarse_b,
  output logic [15:0] fine_b,
  output logic        load_b,
  output logic        delay_start
);

  logic regs_rst_n;
  config_t cfg;
  deskew_config_t deskew_cfg;
  logic [DeskewStateBits-1:0] deskew_state;
  logic deskew_converged;
  logic deskew_at_end;
  logic restart;
  logic search_restart;
  logic deskew_run;
  logic [IntBits-1:0] fine_int;
  logic [CountBits-1:0] search_count;
  logic [CountBits-1:0] monitor_count;

  pll_reset_sync u_regs_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (regs_rst_n)
  );

  pll_regs u_regs (
    .ref_clk          (ref_clk),
    .rst_n            (regs_rst_n),
    .psel             (psel),
    .penable          (penable),
    .pwrite           (pwrite),
    .paddr            (paddr),
    .pwdata           (pwdata),
    .prdata           (prdata),
    .pready           (pready),
    .pslverr          (pslverr),
    .cfg              (cfg),
    .deskew_cfg       (deskew_cfg),
    .restart          (restart),
    .search_restart   (search_restart),
    .state            (state),
    .gear             (gear),
    .band             (band),
    .fine_int         (fine_int),
    .lock             (lock),
    .cal_fail         (cal_fail),
    .bias_en          (bias_en),
    .deskew_run       (deskew_run),
    .coarse_b         (coarse_b),
    .fine_b           (fine_b),
    .swap             (swap),
    .deskew_state     (deskew_state),
    .deskew_converged (deskew_converged),
    .deskew_at_end    (deskew_at_end),
    .search_count     (search_count),
    .monitor_count    (monitor_count)
  );

  pll_core u_core (
    .ref_clk        (ref_clk),
    .div4_clk       (div4_clk),
    .rst_n          (rst_n),
    .early          (early),
    .cfg            (cfg),
    .restart        (restart),
    .search_restart (search_restart),
    .bias_en        (bias_en),
    .band           (band),
    .fine           (fine),
    .dither         (dither),
    .n_sel          (n_sel),
    .lock           (lock),
    .cal_fail       (cal_fail),
    .state          (state),
    .gear           (gear),
    .deskew_run     (deskew_run),
    .fine_int       (fine_int),
    .search_count   (search_count),
    .monitor_count  (monitor_count)
  );

  // Both delay lines pass their code pins while delay_start is high, so they
  // hold the reset codes from power-up until the first load.
  assign delay_start = !regs_rst_n;

  pll_delay_load #(
    .ResetCoarse (ResetDelayCoarseA),
    .ResetFine   (ResetDelayFineA)
  ) u_delay_a (
    .clk       (ref_clk),
    .rst_n     (regs_rst_n),
    .coarse_in (deskew_cfg.coarse_a),
    .fine_in   (deskew_cfg.fine_a),
    .coarse    (coarse_a),
    .fine      (fine_a),
    .load      (load_a)
  );

  pll_deskew u_deskew (
    .ref_clk    (ref_clk),
    .rst_n      (regs_rst_n),
    .run        (deskew_run),
    .skew_early (skew_early),
    .carry_fine (deskew_cfg.carry_fine),
    .swap       (swap),
    .coarse_b   (coarse_b),
    .fine_b     (fine_b),
    .load_b     (load_b),
    .state      (deskew_state),
    .converged  (deskew_converged),
    .at_end     (deskew_at_end)
  );

endmodule

`default_nettype wire
