`default_nettype none

module pll_core
  import pll_pkg::*;
(
  input  logic                 ref_clk,
  input  logic                 div4_clk,
  input  logic                 rst_n,
  input  logic                 early,

  input  config_t              cfg,
  input  logic                 restart,
  input  logic                 search_restart,

  output logic                 bias_en,
  output logic [BandBits-1:0]  band,
  output logic [FineBits-1:0]  fine,
  output logic                 dither,
  output logic [1:0]           n_sel,
  output logic                 lock,
  output logic                 cal_fail,
  output logic [StateBits-1:0] state,
  output logic [GearBits-1:0]  gear,
  output logic                 deskew_run,
  output logic [IntBits-1:0]   fine_int,
  output logic [CountBits-1:0] search_count,
  output logic [CountBits-1:0] monitor_count
);

  logic ref_rst_n;
  logic div4_rst_n;

  logic started;
  logic [StateBits-1:0] start_state;
  logic [StateBits-1:0] state_next;
  logic [15:0] cycles;
  logic run;
  logic search_enter;
  logic search_go;
  logic search_wait;
  logic relock;
  logic loss;
  logic fallback;
  logic [7:0] loss_magnitude;

  logic [CountBits-1:0] count_now;
  logic [CountBits-1:0] target;
  logic [BandBits-1:0] search_band;
  word_t search_word;
  logic search_done;
  logic search_fail;
  logic frequency_off;
  logic fine_stuck;
  logic monitor_armed;

  logic [BandBits-1:0] band_hold;
  word_t word_hold;
  logic [BandBits-1:0] start_band;
  word_t start_word;
  logic [BandBits-1:0] band_code;
  word_t preset_word;
  logic [GearBits-1:0] start_gear;

  logic [GearBits-1:0] gear_next;
  logic [7:0] gear_cycles;
  logic shift;
  logic signed [7:0] shift_sum;
  logic signed [7:0] lock_sum;
  word_t loop_word;
  word_t word_next;
  word_t word;
  logic word_load;
  logic [FracBits-1:0] fraction;

  logic last_early;
  logic [RunBits-1:0] run_limit;
  logic [RunBits-1:0] run_cycles;
  logic [RunBits-1:0] run_next;
  logic long_run;
  logic [6:0] steady_cycles;
  logic [7:0] window_cycles;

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

  // start register: only RESET, SEARCH, ACQUIRE and TRACK can be started in
  always_comb begin
    unique case (cfg.start_state)
      StateSearch, StateAcquire, StateTrack: start_state = cfg.start_state;
      default: start_state = StateReset;
    endcase
  end

  assign start_band = start_state == StateAcquire || start_state == StateTrack ? cfg.start_band : BandMid;
  assign start_word = start_state == StateAcquire || start_state == StateTrack ? cfg.start_word : WordMid;

  // pulse count crossing and measurements
  pll_count_cdc u_count (
    .div4_clk   (div4_clk),
    .div4_rst_n (div4_rst_n),
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .count      (count_now)
  );

  assign target = count_target(cfg.n_sel);

  pll_band_search u_search (
    .ref_clk         (ref_clk),
    .rst_n           (ref_rst_n),
    .enable          (state == pll_pkg::StateSearch),
    .start           (search_go),
    .count_now       (count_now),
    .target          (target),
    .band_step_units (cfg.band_step_units),
    .band            (search_band),
    .word            (search_word),
    .done            (search_done),
    .fail            (search_fail),
    .last_count      (search_count)
  );

  // gears 1 and 2 may still pull the phase in by up to a divider period,
  // N / 4 div4_clk cycles in one window, so the frequency monitor is armed
  // from gear 3, the fallback gear, on
  assign monitor_armed = run && gear >= GearFallback;

  pll_loss_monitor u_loss (
    .ref_clk       (ref_clk),
    .rst_n         (ref_rst_n),
    .run           (run),
    .armed         (monitor_armed),
    .count_now     (count_now),
    .target        (target),
    .fine_int      (fine_int),
    .frequency_off (frequency_off),
    .fine_stuck    (fine_stuck),
    .last_count    (monitor_count)
  );

  // sequencer
  assign run = started && (state == StateAcquire || state == StateTrack);
  assign loss = run && (frequency_off || fine_stuck);
  assign relock = loss || (state == StateAcquire && cycles + 1'b1 >= cfg.acquire_limit);

  // a wide decision sum in a full gear-5 window falls back to gear 3 with lock held
  assign loss_magnitude = lock_sum < 0 ? 8'(-lock_sum) : 8'(lock_sum);
  assign fallback = state == StateTrack && started && !loss && gear == GearLast
                    && gear_cycles >= {1'b0, cfg.lock_window} && loss_magnitude > {1'b0, cfg.loss_threshold};

  always_comb begin
    state_next = state;
    if (restart) begin
      state_next = StateReset;
    end else if (!started) begin
      state_next = start_state;
    end else if (search_restart && state != StateReset) begin
      state_next = StateSearch;
    end else begin
      unique case (state)
        StateReset: if (cycles + 1'b1 >= {8'd0, cfg.reset_cycles}) state_next = StateSearch;
        StateSearch: begin
          if (search_done) state_next = StateAcquire;
          else if (search_fail) state_next = StateFail;
        end
        StateAcquire, StateTrack: begin
          if (relock) state_next = cfg.auto_relock ? StateSearch : StateParked;
          else if (gear == GearLast) state_next = StateTrack;
        end
        default: ;
      endcase
    end
  end

  // every entry into SEARCH starts from the first trial
  assign search_enter = state_next == StateSearch && (state != StateSearch || search_restart) && !restart;

  // From a running loop the search starts one edge late. SEARCH first loads
  // mid fine at the loop's own band, so that the word crossing, which is
  // timed at the lock rate, never loads a changed word at a faster band.
  assign search_go = (search_enter && !run) || search_wait;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) search_wait <= 1'b0;
    else search_wait <= search_enter && run;
  end

  // started is low through reset and for one edge after a restart. Its
  // reset value is 0 so that a co-simulation, whose flops start at 0 before
  // any reset edge, already drives the start codes.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      started <= 1'b0;
      state <= StateReset;
      cycles <= '0;
      cal_fail <= 1'b0;
      bias_en <= 1'b0;
    end else begin
      started <= !restart;
      state <= state_next;
      if (restart || !started) bias_en <= 1'b1;
      if (state_next != state || !started) cycles <= '0;
      else if (cycles != '1) cycles <= cycles + 1'b1;
      cal_fail <= state_next == StateFail;
    end
  end

  // static codes of the states that do not run the loop
  always_ff @(posedge ref_clk) begin
    if (!started) begin
      band_hold <= start_band;
      word_hold <= start_word;
    end else if (state == StateReset) begin
      band_hold <= BandMid;
      word_hold <= WordMid;
    end else if (state == StateSearch && (search_done || search_fail)) begin
      band_hold <= search_band;
      word_hold <= search_word;
    end else if (run && state_next == StateParked) begin
      word_hold <= word;
    end
  end

  always_comb begin
    if (!started) begin
      band_code = start_band;
      preset_word = start_word;
    end else if (state == StateSearch && search_wait) begin
      band_code = band_hold;
      preset_word = WordMid;
    end else if (state == StateSearch) begin
      band_code = search_band;
      preset_word = search_word;
    end else begin
      band_code = band_hold;
      preset_word = word_hold;
    end
  end

  // no reset: loaded on every edge, so the DCO sees the start codes during reset
  always_ff @(posedge ref_clk) begin
    band <= cfg.band_override ? cfg.override_band : band_code;
  end

  assign start_gear = !started ? cfg.start_gear : GearFirst;

  // loop filter
  pll_decision_history u_history (
    .ref_clk     (ref_clk),
    .rst_n       (ref_rst_n),
    .run         (run),
    .early       (early),
    .lock_window (cfg.lock_window),
    .shift_sum   (shift_sum),
    .lock_sum    (lock_sum)
  );

  pll_gear_ctrl u_gear (
    .ref_clk         (ref_clk),
    .rst_n           (ref_rst_n),
    .run             (run),
    .fallback        (fallback),
    .start_gear      (start_gear),
    .min_cycles      (cfg.gear_min_cycles),
    .shift_threshold (cfg.shift_threshold),
    .shift_sum       (shift_sum),
    .gear            (gear),
    .gear_next       (gear_next),
    .gear_cycles     (gear_cycles),
    .shift           (shift)
  );

  pll_pi_filter u_filter (
    .ref_clk         (ref_clk),
    .run             (run),
    .early           (early),
    .gear            (gear_next),
    .shift           (shift),
    .gear5_kp_select (cfg.gear5_kp_select),
    .ki_codes        (cfg.ki_codes),
    .preset_word     (preset_word),
    .word_next       (loop_word)
  );

  assign word_next = !cfg.fine_override ? loop_word
                   : cfg.override_word > WordMax ? WordMax : cfg.override_word;

  // a slipping phase gives long runs of equal decisions, and a window that
  // straddles a reversal of such runs sums to about zero. The lock window is
  // therefore counted from the later of the entry into gear 5 and the last
  // decision of a run longer than the run limit. A smaller gear-5 step gives
  // longer runs in true lock, so the limit grows as the step shrinks.
  assign run_limit = gear5_run_limit(cfg.gear5_kp_select);
  assign run_next = run_cycles == '0 || early != last_early ? RunBits'(1)
                  : run_cycles > run_limit ? run_cycles : run_cycles + RunBits'(1);
  assign long_run = run_next > run_limit;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      last_early <= 1'b0;
      run_cycles <= '0;
      steady_cycles <= '0;
    end else if (!run) begin
      run_cycles <= '0;
      steady_cycles <= '0;
    end else begin
      last_early <= early;
      run_cycles <= run_next;
      if (long_run) steady_cycles <= '0;
      else if (steady_cycles != '1) steady_cycles <= steady_cycles + 7'd1;
    end
  end

  assign window_cycles = {1'b0, steady_cycles} < gear_cycles ? {1'b0, steady_cycles} : gear_cycles;

  pll_lock_detect u_lock (
    .ref_clk        (ref_clk),
    .rst_n          (ref_rst_n),
    .clear          (state_next != pll_pkg::StateTrack),
    .gear           (gear),
    .gear_cycles    (window_cycles),
    .lock_sum       (lock_sum),
    .fine_int       (fine_int),
    .lock_window    (cfg.lock_window),
    .lock_threshold (cfg.lock_threshold),
    .lock           (lock)
  );

  assign deskew_run = lock && cfg.deskew_en;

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

  assign fine_int = word[WordBits-1:FracBits];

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

  assign n_sel = cfg.n_sel;

endmodule

`default_nettype wire
