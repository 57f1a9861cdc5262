`default_nettype none

module pll_pi_filter
  import pll_pkg::*;
#(
  parameter int unsigned MeanDepthCycles = 8
) (
  input  logic                ref_clk,
  input  logic                run,
  input  logic                early,
  input  logic [GearBits-1:0] gear,
  input  logic                shift,
  input  logic [Gear5KpBits-1:0] gear5_kp_select,
  input  logic [KiCodeBits*GearCount-1:0] ki_codes,
  input  word_t               preset_word,
  output word_t               word_next
);

  localparam int unsigned MeanShiftBits = $clog2(MeanDepthCycles);
  localparam int unsigned MeanSumBits = WordBits + MeanShiftBits;

  // gear table in word LSBs (1/1024 u)
  localparam word_t KpGear1Lsb = word_t'(24 * 1024);
  localparam word_t KpGear2Lsb = word_t'(4 * 1024);
  localparam word_t KpGear3Lsb = word_t'(1024);
  localparam word_t KpGear4Lsb = word_t'(256);

  word_t kp;
  word_t kp_used;
  word_t room;
  word_t ki;
  word_t integral;
  word_t previous [MeanDepthCycles-1];
  word_t preset;
  word_t integral_next;
  word_t mean;
  logic [MeanSumBits-1:0] mean_sum;

  // gains of the gear that takes this decision
  always_comb begin
    unique case (gear)
      3'd1: kp = KpGear1Lsb;
      3'd2: kp = KpGear2Lsb;
      3'd3: kp = KpGear3Lsb;
      3'd4: kp = KpGear4Lsb;
      default: kp = gear5_kp_step(gear5_kp_select);
    endcase
    ki = ki_step(ki_codes, gear);
  end

  // mean of the register and its last seven values
  always_comb begin
    mean_sum = MeanSumBits'(integral);
    for (int slot = 0; slot < MeanDepthCycles - 1; slot++) begin
      mean_sum += MeanSumBits'(previous[slot]);
    end
    mean = word_t'(mean_sum >> MeanShiftBits);
  end

  // early means the DCO is fast, so both paths step down
  assign preset = preset_word > WordMax ? WordMax : preset_word;
  assign integral_next = shift ? mean : step_word(integral, ki, early);
  // near an end of the bank both proportional steps shrink to the distance
  // from the integral to that end, so a clipped step cannot bias the
  // average and wind the integral into the end
  assign room = integral_next < WordMax - integral_next ? integral_next : WordMax - integral_next;
  assign kp_used = kp > room ? room : kp;
  assign word_next = run ? step_word(integral_next, kp_used, early) : preset;

  // no reset: the preset is loaded on every edge while the loop is held,
  // so the DCO sees the preset word during reset
  always_ff @(posedge ref_clk) begin
    if (!run) begin
      integral <= preset;
      for (int slot = 0; slot < MeanDepthCycles - 1; slot++) previous[slot] <= preset;
    end else begin
      integral <= integral_next;
      previous[0] <= integral;
      for (int slot = 1; slot < MeanDepthCycles - 1; slot++) previous[slot] <= previous[slot-1];
    end
  end

endmodule

`default_nettype wire
