// d_cosim numbers the inputs from din[30] down to din[0], then din_cfg[26]
// down to din_cfg[0], then din_gain[19] down to din_gain[0], and the
// outputs from dout[21] down to dout[0]. The ngspice shim sets an input bit
// with a 32-bit shift, so the inputs are split into vectors of at most 32
// bits.
//
// din                   bits     din_cfg               bits
// ref_clk               0        reg_gear_min_cycles   7:0
// div4_clk              1        reg_shift_threshold   12:8
// rst_n                 2        reg_lock_window       19:13
// early                 3        reg_lock_threshold    26:20
// reg_preset_band       8:4
// reg_preset_fine       24:9     dout                  bits
// reg_start_gear        27:25    band                  4:0
// reg_gear5_kp_select   28       fine                  14:5
// reg_n_sel             30:29    dither                15
//                                lock                  16
// din_gain              bits
// reg_ki_codes          19:0
//                                gear                  19:17
//                                n_sel                 21:20

module pll_logic_cosim (
  input  logic [30:0] din,
  input  logic [26:0] din_cfg,
  input  logic [19:0] din_gain,
  output logic [21:0] dout
);

  pll_logic u_logic (
    .ref_clk             (din[0]),
    .div4_clk            (din[1]),
    .rst_n               (din[2]),
    .early               (din[3]),
    .reg_preset_band     (din[8:4]),
    .reg_preset_fine     (din[24:9]),
    .reg_start_gear      (din[27:25]),
    .reg_gear5_kp_select (din[28]),
    .reg_n_sel           (din[30:29]),
    .reg_ki_codes        (din_gain),
    .reg_gear_min_cycles (din_cfg[7:0]),
    .reg_shift_threshold (din_cfg[12:8]),
    .reg_lock_window     (din_cfg[19:13]),
    .reg_lock_threshold  (din_cfg[26:20]),
    .band                (dout[4:0]),
    .fine                (dout[14:5]),
    .dither              (dout[15]),
    .lock                (dout[16]),
    .gear                (dout[19:17]),
    .n_sel               (dout[21:20])
  );

endmodule
