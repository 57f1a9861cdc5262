`default_nettype none

module pll_decision_history #(
  parameter int unsigned DepthCycles = 64,
  parameter int unsigned ShiftWindowCycles = 16
) (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              early,
  input  logic [6:0]        lock_window,
  output logic signed [7:0] shift_sum,
  output logic signed [7:0] lock_sum
);

  logic [DepthCycles-1:0] valid;
  logic [DepthCycles-1:0] up;
  logic [DepthCycles-1:0] shift_mask;
  logic [DepthCycles-1:0] lock_mask;
  logic [7:0] shift_late;
  logic [7:0] shift_early;
  logic [7:0] lock_late;
  logic [7:0] lock_early;

  // slots written before the loop ran stay invalid and count 0
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      valid <= '0;
      up <= '0;
    end else if (!run) begin
      valid <= '0;
      up <= '0;
    end else begin
      valid <= {valid[DepthCycles-2:0], 1'b1};
      up <= {up[DepthCycles-2:0], !early};
    end
  end

  // window sums of +1 (late) and -1 (early)
  always_comb begin
    for (int slot = 0; slot < DepthCycles; slot++) begin
      shift_mask[slot] = valid[slot] && slot < ShiftWindowCycles;
      lock_mask[slot] = valid[slot] && slot < int'(lock_window);
    end
  end

  always_comb begin
    shift_late = '0;
    shift_early = '0;
    lock_late = '0;
    lock_early = '0;
    for (int slot = 0; slot < DepthCycles; slot++) begin
      shift_late += 8'(shift_mask[slot] & up[slot]);
      shift_early += 8'(shift_mask[slot] & !up[slot]);
      lock_late += 8'(lock_mask[slot] & up[slot]);
      lock_early += 8'(lock_mask[slot] & !up[slot]);
    end
  end

  assign shift_sum = $signed(shift_late - shift_early);
  assign lock_sum = $signed(lock_late - lock_early);

endmodule

`default_nettype wire
