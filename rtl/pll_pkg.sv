`default_nettype none

package pll_pkg;

  // tuning word in u, 6 integer and 10 fractional bits
  localparam int unsigned IntBits = 6;
  localparam int unsigned FracBits = 10;
  localparam int unsigned WordBits = IntBits + FracBits;

  typedef logic [WordBits-1:0] word_t;

  // the word stops at 63.0 u, the top of the fine bank, with no fraction left to dither
  localparam word_t WordMax = word_t'(63 << FracBits);

  localparam int unsigned GearBits = 3;
  localparam logic [GearBits-1:0] GearFirst = 3'd1;
  localparam logic [GearBits-1:0] GearLast = 3'd5;
  localparam logic [GearBits-1:0] GearFallback = 3'd3;

  localparam int unsigned GearCount = 5;

  // integral gain of each gear as a power of two in word LSBs (1/1024 u),
  // gear 1 in the lowest field
  localparam int unsigned KiCodeBits = 4;

  // gear-5 proportional step. The loop bench writes codes 0 and 1 as 1/16 u
  // and 1/8 u, so the smaller steps (1/32 u, 1/64 u) take codes 2 and 3.
  localparam int unsigned Gear5KpBits = 2;

  function automatic word_t gear5_kp_step(logic [Gear5KpBits-1:0] code);
    unique case (code)
      2'd0: return word_t'(64);
      2'd1: return word_t'(128);
      2'd2: return word_t'(32);
      default: return word_t'(16);
    endcase
  endfunction

  // longest run of equal decisions taken as part of a locked limit cycle,
  // 16 at 1/8 u and scaled with the inverse of the step
  localparam int unsigned RunBits = 8;

  function automatic logic [RunBits-1:0] gear5_run_limit(logic [Gear5KpBits-1:0] code);
    unique case (code)
      2'd0: return RunBits'(32);
      2'd1: return RunBits'(16);
      2'd2: return RunBits'(64);
      default: return RunBits'(128);
    endcase
  endfunction

  localparam int unsigned BandBits = 5;
  localparam int unsigned FineBits = 10;

  // one step up or down, held to 0..63 u
  function automatic word_t step_word(word_t base, word_t step, logic down);
    logic signed [WordBits+1:0] value;
    value = down ? $signed({2'b00, base}) - $signed({2'b00, step})
                 : $signed({2'b00, base}) + $signed({2'b00, step});
    if (value < 0) return '0;
    if (value > $signed({2'b00, WordMax})) return WordMax;
    return value[WordBits-1:0];
  endfunction

  function automatic word_t ki_step(logic [KiCodeBits*GearCount-1:0] codes, logic [GearBits-1:0] gear);
    int field;
    field = gear >= GearFirst && gear <= GearLast ? int'(gear) - 1 : GearCount - 1;
    return word_t'(1) << codes[KiCodeBits*field +: KiCodeBits];
  endfunction

  localparam int unsigned CountBits = 12;

  // sequencer states as read in STATUS
  localparam int unsigned StateBits = 3;
  localparam logic [StateBits-1:0] StateReset = 3'd0;
  localparam logic [StateBits-1:0] StateSearch = 3'd1;
  localparam logic [StateBits-1:0] StateAcquire = 3'd2;
  localparam logic [StateBits-1:0] StateTrack = 3'd3;
  localparam logic [StateBits-1:0] StateFail = 3'd4;
  localparam logic [StateBits-1:0] StateParked = 3'd5;

  localparam word_t WordMid = word_t'(32 << FracBits);
  localparam logic [BandBits-1:0] BandMid = 5'd16;

  // register fields as the core sees them
  typedef struct packed {
    logic [1:0]                    n_sel;
    logic                          auto_relock;
    logic                          deskew_en;
    logic [StateBits-1:0]          start_state;
    logic [GearBits-1:0]           start_gear;
    logic [BandBits-1:0]           start_band;
    word_t                         start_word;
    logic [KiCodeBits*GearCount-1:0] ki_codes;
    logic [7:0]                    gear_min_cycles;
    logic [4:0]                    shift_threshold;
    logic [Gear5KpBits-1:0]        gear5_kp_select;
    logic [15:0]                   acquire_limit;
    logic [6:0]                    lock_window;
    logic [6:0]                    lock_threshold;
    logic [6:0]                    loss_threshold;
    logic [7:0]                    reset_cycles;
    logic [7:0]                    band_step_units;
    logic                          band_override;
    logic [BandBits-1:0]           override_band;
    logic                          fine_override;
    word_t                         override_word;
  } config_t;

  // product reset values, also taken by the co-simulation wrapper for the
  // fields that the loop bench does not drive
  localparam logic [1:0] ResetNSel = 2'd1;
  localparam logic [KiCodeBits*GearCount-1:0] ResetKiCodes = {4'd3, 4'd4, 4'd4, 4'd9, 4'd11};
  // the shift rule is also met as a slewing phase crosses zero, so each gear
  // is held long enough for its integral to settle first
  localparam logic [7:0] ResetGearMinCycles = 8'd40;
  localparam logic [4:0] ResetShiftThreshold = 5'd4;
  localparam logic [Gear5KpBits-1:0] ResetGear5KpSelect = 2'd2;
  localparam logic [15:0] ResetAcquireLimit = 16'd450;
  localparam logic [6:0] ResetLockWindow = 7'd64;
  localparam logic [6:0] ResetLockThreshold = 7'd16;
  localparam logic [6:0] ResetLossThreshold = 7'd32;
  localparam logic [7:0] ResetCycles = 8'd48;
  // about 7.0 ps of period a band step (3.04 to 8.89 GHz in 31 steps at tt)
  // against 0.34 ps a fine unit at 5 GHz
  localparam logic [7:0] ResetBandStepUnits = 8'd21;

  function automatic config_t reset_config();
    config_t value;
    value.n_sel = ResetNSel;
    value.auto_relock = 1'b1;
    value.deskew_en = 1'b1;
    value.start_state = StateReset;
    value.start_gear = GearFirst;
    value.start_band = BandMid;
    value.start_word = WordMid;
    value.ki_codes = ResetKiCodes;
    value.gear_min_cycles = ResetGearMinCycles;
    value.shift_threshold = ResetShiftThreshold;
    value.gear5_kp_select = ResetGear5KpSelect;
    value.acquire_limit = ResetAcquireLimit;
    value.lock_window = ResetLockWindow;
    value.lock_threshold = ResetLockThreshold;
    value.loss_threshold = ResetLossThreshold;
    value.reset_cycles = ResetCycles;
    value.band_step_units = ResetBandStepUnits;
    value.band_override = 1'b0;
    value.override_band = BandMid;
    value.fine_override = 1'b0;
    value.override_word = WordMid;
    return value;
  endfunction

  // delay line codes: coarse binary, fine a thermometer filled from fine0
  localparam int unsigned CoarseBits = 4;
  localparam int unsigned ThermometerBits = 16;
  localparam int unsigned FineCountBits = 5;
  localparam logic [CoarseBits-1:0] CoarseMax = 4'd15;
  localparam logic [FineCountBits-1:0] FineCountMax = 5'd16;

  // Trunk A is the longer, so B always carries the extra delay and line A
  // rests at the code of least delay.
  localparam logic [CoarseBits-1:0] ResetDelayCoarseA = 4'd0;
  localparam logic [ThermometerBits-1:0] ResetDelayFineA = '0;
  localparam logic [CoarseBits-1:0] ResetDelayCoarseB = 4'd4;
  localparam logic [FineCountBits-1:0] ResetFineCountB = 5'd0;
  localparam logic [ThermometerBits-1:0] ResetDelayFineB = ThermometerBits'((17'd1 << ResetFineCountB) - 17'd1);

  // Fine count taken after a carry up. With n fine steps spanning R coarse
  // steps of C, a carry from fine n to k moves the delay by
  // C (1 - (n - k) R / n), so k = n + 1 - n / R. k = 6 serves R from
  // 16 / 12 = 1.33 to 16 / 10 = 1.6, where a carry moves B by 0 to 2 fine
  // steps, and the delay line is sized to keep R inside that window at
  // every corner and wire load. A carry of m > 1 fine steps lets the
  // deskew midpoint land up to (1 + m) / 2 fine steps off, so a residual
  // within one fine step also needs R >= 16 / 11 = 1.45.
  localparam logic [FineCountBits-1:0] ResetCarryFine = 5'd6;

  // deskew window: decisions summed, and edges dropped after a new code or
  // swap state while the synchroniser may still hold the old one
  localparam int unsigned DeskewWindow = 16;
  localparam int unsigned DeskewSettle = 4;

  // edges a handed-over code is held after its load toggle
  localparam int unsigned DelayHoldCycles = 4;

  // deskew states as read in DESKEW_STATUS
  localparam int unsigned DeskewStateBits = 3;
  localparam logic [DeskewStateBits-1:0] DeskewIdle = 3'd0;
  localparam logic [DeskewStateBits-1:0] DeskewSearch0 = 3'd1;
  localparam logic [DeskewStateBits-1:0] DeskewSearch1 = 3'd2;
  localparam logic [DeskewStateBits-1:0] DeskewMove = 3'd3;
  localparam logic [DeskewStateBits-1:0] DeskewHold = 3'd4;

  typedef struct packed {
    logic [FineCountBits-1:0]   carry_fine;
    logic [CoarseBits-1:0]      coarse_a;
    logic [ThermometerBits-1:0] fine_a;
  } deskew_config_t;

  function automatic deskew_config_t reset_deskew_config();
    deskew_config_t value;
    value.carry_fine = ResetCarryFine;
    value.coarse_a = ResetDelayCoarseA;
    value.fine_a = ResetDelayFineA;
    return value;
  endfunction

  function automatic logic [ThermometerBits-1:0] thermometer_of(logic [FineCountBits-1:0] count);
    return count >= FineCountMax ? '1 : ThermometerBits'((17'd1 << count) - 17'd1);
  endfunction

  // div4_clk pulses in 64 reference cycles at the target, 16 N; n_sel 3 is
  // taken as N = 24, as the counter decodes it
  function automatic logic [CountBits-1:0] count_target(logic [1:0] n_sel);
    if (n_sel[1]) return 12'd384;
    if (n_sel[0]) return 12'd320;
    return 12'd256;
  endfunction

  function automatic logic [CountBits-1:0] gray_to_binary(logic [CountBits-1:0] gray);
    logic [CountBits-1:0] value;
    value[CountBits-1] = gray[CountBits-1];
    for (int bit_index = CountBits - 2; bit_index >= 0; bit_index--) begin
      value[bit_index] = value[bit_index+1] ^ gray[bit_index];
    end
    return value;
  endfunction

endpackage

`default_nettype wire
