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
  output logic [2:0]  gear
);

  logic regs_rst_n;
  config_t cfg;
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
    .ref_clk        (ref_clk),
    .rst_n          (regs_rst_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .cfg            (cfg),
    .restart        (restart),
    .search_restart (search_restart),
    .state          (state),
    .gear           (gear),
    .band           (band),
    .fine_int       (fine_int),
    .lock           (lock),
    .cal_fail       (cal_fail),
    .bias_en        (bias_en),
    .deskew_run     (deskew_run),
    .search_count   (search_count),
    .monitor_count  (monitor_count)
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

endmodule
