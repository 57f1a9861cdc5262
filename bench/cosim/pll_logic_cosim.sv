// d_cosim numbers the inputs from din[30] down to din[0], then din_cfg[28]
// down to din_cfg[0], then din_gain[19] down to din_gain[0], and the
// outputs from dout[21] down to dout[0]. The ngspice shim sets an input bit
// with a 32-bit shift, so the inputs are split into vectors of at most 32
// bits.
//
// din                   bits     din_cfg               bits
// ref_clk               0        gear_min_cycles       7:0
// div4_clk              1        shift_threshold       12:8
// rst_n                 2        lock_window           19:13
// early                 3        lock_threshold        26:20
// preset_band           8:4      start_state           28:27
// preset_fine           24:9     dout                  bits
// start_gear            27:25    band                  4:0
// gear5_kp_select       28       fine                  14:5
// n_sel                 30:29    dither                15
//                                lock                  16
// din_gain              bits     gear                  19:17
// ki_codes              19:0     n_sel                 21:20

module pll_logic_cosim
  import pll_pkg::*;
(
  input  logic [30:0] din,
  input  logic [28:0] din_cfg,
  input  logic [19:0] din_gain,
  output logic [21:0] dout
);

  config_t cfg;

  // the loop bench starts in ACQUIRE or TRACK through the start register;
  // the fields it does not drive keep their product reset values
  always_comb begin
    cfg = reset_config();
    cfg.n_sel = din[30:29];
    cfg.start_state = {1'b0, din_cfg[28:27]};
    cfg.start_gear = din[27:25];
    cfg.start_band = din[8:4];
    cfg.start_word = din[24:9];
    cfg.ki_codes = din_gain;
    cfg.gear_min_cycles = din_cfg[7:0];
    cfg.shift_threshold = din_cfg[12:8];
    cfg.gear5_kp_select = {1'b0, din[28]};
    cfg.lock_window = din_cfg[19:13];
    cfg.lock_threshold = din_cfg[26:20];
  end

  pll_core u_core (
    .ref_clk        (din[0]),
    .div4_clk       (din[1]),
    .rst_n          (din[2]),
    .early          (din[3]),
    .cfg            (cfg),
    .restart        (1'b0),
    .search_restart (1'b0),
    .bias_en        (),
    .band           (dout[4:0]),
    .fine           (dout[14:5]),
    .dither         (dout[15]),
    .n_sel          (dout[21:20]),
    .lock           (dout[16]),
    .cal_fail       (),
    .state          (),
    .gear           (dout[19:17]),
    .deskew_run     (),
    .fine_int       (),
    .search_count   (),
    .monitor_count  ()
  );

endmodule
