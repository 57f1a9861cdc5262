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

  localparam int unsigned GearCount = 5;

  // integral gain of each gear as a power of two in word LSBs (1/1024 u),
  // gear 1 in the lowest field
  localparam int unsigned KiCodeBits = 4;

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

endpackage
