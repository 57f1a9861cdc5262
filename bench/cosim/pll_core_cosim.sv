// d_cosim numbers the inputs from din[25] down to din[0], then each further
// input vector from its top bit down, in the order declared below, and the
// outputs from dout[27] down to dout[0], then dout_count[29] down. The
// ngspice shim sets an input bit with a 32-bit shift, so no vector is wider
// than 31 bits, and vlnggen puts vectors of up to 16 bits ahead of wider
// ones, so every vector here is wider than 16 bits to keep the declared
// order. din_start, din_gain, din_lock and din_override keep the field
// positions of the register map; din_gear's cycle limit sits at [29:14].
//
// din                  bits    din_start             bits
// ref_clk              0       start_state           2:0
// div4_clk             1       start_gear            5:3
// rst_n                2       start_band            10:6
// early                3       start_word            26:11
// n_sel                5:4
// auto_relock          6       din_gear              bits
// deskew_en            7       gear_min_cycles       7:0
// restart              8       shift_threshold       12:8
// search_restart       9       gear5_kp_select       13
// reset_cycles         17:10   acquire_limit         29:14
// band_step_units      25:18
//                              din_lock              bits
// din_gain             bits    lock_window           6:0
// ki_codes             19:0    lock_threshold        13:7
//                              loss_threshold        20:14
//
//                              din_override          bits
// dout                 bits    band_override         0
// band                 4:0     override_band         5:1
// fine                 14:5    fine_override         6
// dither               15      override_word         22:7
// lock                 16
// gear                 19:17   dout_count            bits
// n_sel                21:20   search_count          11:0
// cal_fail             22      monitor_count         23:12
// bias_en              23      fine_int              29:24
// state                26:24
// deskew_run           27

module pll_core_cosim
  import pll_pkg::*;
(
  input  logic [25:0] din,
  input  logic [26:0] din_start,
  input  logic [19:0] din_gain,
  input  logic [29:0] din_gear,
  input  logic [20:0] din_lock,
  input  logic [22:0] din_override,
  output logic [27:0] dout,
  output logic [29:0] dout_count
);

  config_t cfg;

  always_comb begin
    cfg.n_sel = din[5:4];
    cfg.auto_relock = din[6];
    cfg.deskew_en = din[7];
    cfg.start_state = din_start[2:0];
    cfg.start_gear = din_start[5:3];
    cfg.start_band = din_start[10:6];
    cfg.start_word = din_start[26:11];
    cfg.ki_codes = din_gain;
    cfg.gear_min_cycles = din_gear[7:0];
    cfg.shift_threshold = din_gear[12:8];
    cfg.gear5_kp_select = din_gear[13];
    cfg.acquire_limit = din_gear[29:14];
    cfg.lock_window = din_lock[6:0];
    cfg.lock_threshold = din_lock[13:7];
    cfg.loss_threshold = din_lock[20:14];
    cfg.reset_cycles = din[17:10];
    cfg.band_step_units = din[25:18];
    cfg.band_override = din_override[0];
    cfg.override_band = din_override[5:1];
    cfg.fine_override = din_override[6];
    cfg.override_word = din_override[22:7];
  end

  pll_core u_core (
    .ref_clk        (din[0]),
    .div4_clk       (din[1]),
    .rst_n          (din[2]),
    .early          (din[3]),
    .cfg            (cfg),
    .restart        (din[8]),
    .search_restart (din[9]),
    .bias_en        (dout[23]),
    .band           (dout[4:0]),
    .fine           (dout[14:5]),
    .dither         (dout[15]),
    .n_sel          (dout[21:20]),
    .lock           (dout[16]),
    .cal_fail       (dout[22]),
    .state          (dout[26:24]),
    .gear           (dout[19:17]),
    .deskew_run     (dout[27]),
    .fine_int       (dout_count[29:24]),
    .search_count   (dout_count[11:0]),
    .monitor_count  (dout_count[23:12])
  );

endmodule
