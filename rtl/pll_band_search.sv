`default_nettype none

module pll_band_search
  import pll_pkg::*;
#(
  parameter int unsigned SettleCycles = 4,
  parameter int unsigned WindowCycles = 64
) (
  input  logic                 ref_clk,
  input  logic                 rst_n,
  input  logic                 enable,
  input  logic                 start,
  input  logic [CountBits-1:0] count_now,
  input  logic [CountBits-1:0] target,
  input  logic [7:0]           band_step_units,
  output logic [BandBits-1:0]  band,
  output word_t                word,
  output logic                 done,
  output logic                 fail,
  output logic [CountBits-1:0] last_count
);

  typedef enum logic [2:0] {
    PhaseIdle,
    PhaseTrial,
    PhaseDivide,
    PhaseLoad,
    PhaseFinish
  } phase_t;

  localparam int unsigned ProductBits = CountBits + 8;
  localparam int unsigned DividendBits = ProductBits + FracBits;
  localparam logic [2:0] TrialNeighbour = 3'd5;
  localparam int unsigned PresetBits = DividendBits + 2;

  phase_t phase;
  logic [2:0] trial;
  logic [6:0] timer;
  logic [CountBits-1:0] count_start;
  logic [BandBits-1:0] low_band;
  logic [CountBits-1:0] count_low;
  logic [CountBits-1:0] count_high;
  logic end_low;
  logic [BandBits-1:0] best_band;

  logic window_open;
  logic window_close;
  logic [CountBits-1:0] count;
  logic keep;
  logic [BandBits-1:0] bit_mask;
  logic [BandBits-1:0] sar_next;
  logic [CountBits-1:0] pair_low;
  logic [CountBits-1:0] pair_high;
  logic [CountBits-1:0] distance_low;
  logic [CountBits-1:0] distance_high;
  logic low_is_best;

  logic negative;
  logic [DividendBits-1:0] dividend;
  logic [CountBits-1:0] divisor;
  logic [CountBits-1:0] remainder;
  logic [DividendBits-1:0] quotient;
  logic [4:0] steps;
  logic [CountBits:0] remainder_shift;
  logic signed [PresetBits-1:0] preset;

  // the trial's window opens SettleCycles edges after its codes change
  assign window_open = timer == 7'(SettleCycles - 1);
  assign window_close = timer == 7'(SettleCycles + WindowCycles - 1);
  assign count = count_now - count_start;

  // successive approximation on the band code, most significant bit first
  assign bit_mask = 5'b10000 >> trial;
  assign keep = count < target;
  assign sar_next = keep ? band : band & ~bit_mask;

  // counts of the bracketing pair after the neighbour trial
  assign pair_low = band == low_band ? count : count_low;
  assign pair_high = band == low_band ? count_high : count;
  // the repeated trial of a band can read on the other side of the target,
  // so each distance is taken as a magnitude
  assign distance_low = pair_low < target ? target - pair_low : pair_low - target;
  assign distance_high = pair_high > target ? pair_high - target : target - pair_high;
  assign low_is_best = distance_low <= distance_high;

  // fine preset from the divided distance, held to the bank
  assign remainder_shift = {remainder, dividend[DividendBits-1]};
  assign preset = negative ? $signed(PresetBits'(WordMid)) - $signed(PresetBits'(quotient))
                           : $signed(PresetBits'(WordMid)) + $signed(PresetBits'(quotient));

  assign done = phase == PhaseFinish;

  // divide (target - count) * scale * 1024 by the count span
  task automatic begin_divide(logic [CountBits-1:0] from_count, logic [7:0] scale,
                              logic [CountBits-1:0] span, logic [BandBits-1:0] chosen);
    logic [CountBits-1:0] distance;
    logic below;
    below = target < from_count;
    distance = below ? from_count - target : target - from_count;
    negative <= below;
    dividend <= {ProductBits'(distance) * ProductBits'(scale), FracBits'(0)};
    divisor <= span;
    remainder <= '0;
    quotient <= '0;
    steps <= '0;
    best_band <= chosen;
    phase <= PhaseDivide;
  endtask

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PhaseIdle;
      trial <= '0;
      timer <= '0;
      count_start <= '0;
      low_band <= '0;
      count_low <= '0;
      count_high <= '0;
      end_low <= 1'b0;
      best_band <= BandMid;
      band <= BandMid;
      word <= WordMid;
      fail <= 1'b0;
      last_count <= '0;
      negative <= 1'b0;
      dividend <= '0;
      divisor <= '0;
      remainder <= '0;
      quotient <= '0;
      steps <= '0;
    end else begin
      fail <= 1'b0;
      if (start) begin
        phase <= PhaseTrial;
        trial <= '0;
        timer <= '0;
          end_low <= 1'b0;
        band <= BandMid;
        word <= WordMid;
      end else if (!enable) begin
        phase <= PhaseIdle;
      end else begin
        unique case (phase)
          PhaseTrial: begin
            timer <= timer + 1'b1;
            if (window_open) count_start <= count_now;
            if (window_close) begin
              timer <= '0;
              trial <= trial + 1'b1;
              last_count <= count;
              if (trial < TrialNeighbour) begin
                if (trial < 3'd4) begin
                  band <= sar_next | (bit_mask >> 1);
                end else if (band == 5'd31 && keep) begin
                  // every trial was slow: the pair is bands 30 and 31
                  low_band <= 5'd30;
                  count_high <= count;
                  band <= 5'd30;
                end else if (keep) begin
                  low_band <= band;
                  count_low <= count;
                  band <= band + 1'b1;
                end else begin
                  low_band <= band - 1'b1;
                  count_high <= count;
                  band <= band - 1'b1;
                end
              end else if (trial == TrialNeighbour) begin
                count_low <= pair_low;
                count_high <= pair_high;
                if (low_band == 5'd0 && pair_low > target) begin
                  end_low <= 1'b1;
                  band <= 5'd0;
                  word <= '0;
                end else if (low_band == 5'd30 && pair_high < target) begin
                  band <= 5'd31;
                  word <= WordMax;
                end else if (pair_high <= pair_low) begin
                  // counts out of order: no slope to interpolate on
                  begin_divide(target, 8'd0, 12'd1, low_is_best ? low_band : low_band + 1'b1);
                end else begin
                  begin_divide(low_is_best ? pair_low : pair_high, band_step_units, pair_high - pair_low,
                               low_is_best ? low_band : low_band + 1'b1);
                end
              end else if (end_low) begin
                if (count > target) begin
                  fail <= 1'b1;
                  phase <= PhaseIdle;
                end else begin
                  begin_divide(count_low, 8'(IntBits'(WordMid >> FracBits)), count_low - count, 5'd0);
                end
              end else begin
                if (count < target) begin
                  fail <= 1'b1;
                  phase <= PhaseIdle;
                end else begin
                  begin_divide(count_high, 8'(IntBits'(WordMax >> FracBits) - IntBits'(WordMid >> FracBits)),
                               count - count_high, 5'd31);
                end
              end
            end
          end

          // restoring division, one quotient bit an edge
          PhaseDivide: begin
            dividend <= dividend << 1;
            steps <= steps + 1'b1;
            if (remainder_shift >= {1'b0, divisor}) begin
              remainder <= CountBits'(remainder_shift - {1'b0, divisor});
              quotient <= {quotient[DividendBits-2:0], 1'b1};
            end else begin
              remainder <= CountBits'(remainder_shift);
              quotient <= {quotient[DividendBits-2:0], 1'b0};
            end
            if (steps == 5'(DividendBits - 1)) phase <= PhaseLoad;
          end

          PhaseLoad: begin
            band <= best_band;
            if (preset < 0) word <= '0;
            else if (preset > $signed(PresetBits'(WordMax))) word <= WordMax;
            else word <= word_t'(preset);
            phase <= PhaseFinish;
          end

          PhaseFinish: begin
            phase <= PhaseIdle;
          end

          default: ;
        endcase

      end
    end
  end

endmodule

`default_nettype wire
