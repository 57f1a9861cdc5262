module pll_logic
  import pll_pkg::*;
(
  input  logic                 ref_clk,
  input  logic                 div4_clk,
  input  logic                 rst_n,
  input  logic                 early,

  input  logic [BandBits-1:0]  reg_preset_band,
  input  word_t                reg_preset_fine,
  input  logic [GearBits-1:0]  reg_start_gear,
  input  logic [7:0]           reg_gear_min_cycles,
  input  logic [4:0]           reg_shift_threshold,
  input  logic                 reg_gear5_kp_select,
  input  logic [KiCodeBits*GearCount-1:0] reg_ki_codes,
  input  logic [6:0]           reg_lock_window,
  input  logic [6:0]           reg_lock_threshold,
  input  logic [1:0]           reg_n_sel,

  output logic [BandBits-1:0]  band,
  output logic [FineBits-1:0]  fine,
  output logic                 dither,
  output logic                 lock,
  output logic [GearBits-1:0]  gear,
  output logic [1:0]           n_sel
);

  logic ref_rst_n;
  logic div4_rst_n;
  logic loop_run;
  logic [GearBits-1:0] gear_next;
  logic [7:0] gear_cycles;
  logic shift;
  logic signed [7:0] shift_sum;
  logic signed [7:0] lock_sum;
  word_t word_next;
  word_t word;
  logic word_load;
  logic [FracBits-1:0] fraction;

  // resets
  pll_reset_sync u_ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  pll_reset_sync u_div4_reset (
    .clk        (div4_clk),
    .rst_n      (rst_n),
    .rst_sync_n (div4_rst_n)
  );

  // the loop runs from the first edge after reset, with the preset codes
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) loop_run <= 1'b0;
    else loop_run <= 1'b1;
  end

  // preset band, loaded like the word while the loop is held
  always_ff @(posedge ref_clk) begin
    if (!loop_run) band <= reg_preset_band;
  end

  // reference domain
  pll_decision_history u_history (
    .ref_clk     (ref_clk),
    .rst_n       (ref_rst_n),
    .run         (loop_run),
    .early       (early),
    .lock_window (reg_lock_window),
    .shift_sum   (shift_sum),
    .lock_sum    (lock_sum)
  );

  pll_gear_ctrl u_gear (
    .ref_clk         (ref_clk),
    .rst_n           (ref_rst_n),
    .run             (loop_run),
    .fallback        (1'b0),
    .start_gear      (reg_start_gear),
    .min_cycles      (reg_gear_min_cycles),
    .shift_threshold (reg_shift_threshold),
    .shift_sum       (shift_sum),
    .gear            (gear),
    .gear_next       (gear_next),
    .gear_cycles     (gear_cycles),
    .shift           (shift)
  );

  // the clipped proportional step of the first transistor loop
  pll_pi_filter #(
    .LimitKpAtEnds (1'b0)
  ) u_filter (
    .ref_clk         (ref_clk),
    .run             (loop_run),
    .early           (early),
    .gear            (gear_next),
    .shift           (shift),
    .gear5_kp_select (reg_gear5_kp_select),
    .ki_codes        (reg_ki_codes),
    .preset_word     (reg_preset_fine),
    .word_next       (word_next)
  );

  pll_lock_detect u_lock (
    .ref_clk        (ref_clk),
    .rst_n          (ref_rst_n),
    .clear          (1'b0),
    .gear           (gear),
    .gear_cycles    (gear_cycles),
    .lock_sum       (lock_sum),
    .fine_int       (word[WordBits-1:FracBits]),
    .lock_window    (reg_lock_window),
    .lock_threshold (reg_lock_threshold),
    .lock           (lock)
  );

  // crossing into div4_clk
  pll_word_cdc u_word_cdc (
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .word_next  (word_next),
    .word       (word),
    .div4_clk   (div4_clk),
    .div4_rst_n (div4_rst_n),
    .load       (word_load)
  );

  // div4_clk domain
  pll_fine_encoder u_fine (
    .div4_clk (div4_clk),
    .load     (word_load),
    .word     (word),
    .fine     (fine),
    .fraction (fraction)
  );

  pll_sigma_delta #(
    .FractionBits (FracBits)
  ) u_sigma_delta (
    .div4_clk (div4_clk),
    .rst_n    (div4_rst_n),
    .fraction (fraction),
    .dither   (dither)
  );

  assign n_sel = reg_n_sel;

endmodule
