`default_nettype none

module pll_deskew
  import pll_pkg::*;
(
  input  logic                       ref_clk,
  input  logic                       rst_n,
  input  logic                       run,
  input  logic                       skew_early,
  input  logic [FineCountBits-1:0]   carry_fine,
  output logic                       swap,
  output logic [CoarseBits-1:0]      coarse_b,
  output logic [ThermometerBits-1:0] fine_b,
  output logic                       load_b,
  output logic [DeskewStateBits-1:0] state,
  output logic                       converged,
  output logic                       at_end
);

  // a position counts fine steps along B's path: a coarse step is worth
  // 17 - carry positions, so a carry moves the position by exactly one
  localparam int unsigned PositionBits = 9;
  localparam int unsigned HalfBits = PositionBits + 2;
  localparam int unsigned SlotBits = 5;
  localparam logic [SlotBits-1:0] SlotLast = SlotBits'(DeskewSettle + DeskewWindow);

  typedef struct packed {
    logic [CoarseBits-1:0]    coarse;
    logic [FineCountBits-1:0] fine;
  } code_t;

  logic early_sync;
  logic a_first;
  logic [FineCountBits-1:0] carry;
  logic [FineCountBits-1:0] coarse_span;

  code_t code;
  code_t shown;
  code_t code_up;
  code_t code_down;
  logic [PositionBits-1:0] position;

  logic [SlotBits-1:0] slot;
  logic signed [5:0] sum;
  logic signed [5:0] total;
  logic want_down;
  logic pending;
  logic started;
  logic up;
  logic [HalfBits-1:0] toggle_first;
  logic [HalfBits-1:0] toggle_here;
  logic [HalfBits-1:0] target;
  logic reversed;
  logic [1:0] seen;
  logic [1:0] seen_down;

  // one bit is a Gray code of its own
  pll_gray_sync #(.Width(1)) u_early_sync (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (skew_early),
    .q     (early_sync)
  );

  // with swap set the muxes exchange a and b, so the decision is inverted
  assign a_first = swap ? !early_sync : early_sync;

  assign carry = carry_fine > FineCountMax ? FineCountMax : carry_fine;
  assign coarse_span = FineCountMax + 5'd1 - carry;
  assign position = PositionBits'(code.coarse) * PositionBits'(coarse_span) + PositionBits'(code.fine);

  // one position up or down, held at both ends
  always_comb begin
    code_up = code;
    code_down = code;
    if (code.fine != FineCountMax) code_up.fine = code.fine + 5'd1;
    else if (code.coarse != CoarseMax) code_up = {code.coarse + 4'd1, carry};
    if (code.fine != '0) code_down.fine = code.fine - 5'd1;
    else if (code.coarse != '0) code_down = {code.coarse - 4'd1, FineCountMax - carry};
  end

  // A before B counts +1, and a positive sum asks for less delay in B
  assign total = sum + (a_first ? 6'sd1 : -6'sd1);
  assign want_down = total > 0;
  assign reversed = total == 0 || (started && want_down == up);

  // toggle point in half positions: the sign changed between this position
  // and the one it was reached from
  always_comb begin
    if (total == 0) toggle_here = {1'b0, position, 1'b0};
    else if (up) toggle_here = {1'b0, position, 1'b0} - HalfBits'(1);
    else toggle_here = {1'b0, position, 1'b0} + HalfBits'(1);
  end

  assign converged = state == DeskewHold;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= DeskewIdle;
      swap <= 1'b0;
      code <= {ResetDelayCoarseB, ResetFineCountB};
      shown <= {ResetDelayCoarseB, ResetFineCountB};
      coarse_b <= ResetDelayCoarseB;
      fine_b <= ResetDelayFineB;
      load_b <= 1'b0;
      pending <= 1'b1;
      slot <= '0;
      sum <= '0;
      started <= 1'b0;
      up <= 1'b0;
      toggle_first <= '0;
      target <= '0;
      seen <= '0;
      seen_down <= '0;
      at_end <= 1'b0;
    end else if (!run) begin
      // frozen: codes, swap and any pending hand-over wait for the next run
      state <= DeskewIdle;
      slot <= '0;
      sum <= '0;
    end else if (state == DeskewIdle) begin
      // a walk to the midpoint cut short by a loss restarts from the code shown
      code <= shown;
      state <= DeskewSearch0;
      swap <= 1'b0;
      started <= 1'b0;
      at_end <= 1'b0;
    end else if (state == DeskewMove) begin
      // walk to the midpoint, then present it once
      if ({2'b00, position} < target && code_up != code) begin
        code <= code_up;
      end else if ({2'b00, position} > target && code_down != code) begin
        code <= code_down;
      end else begin
        shown <= code;
        coarse_b <= code.coarse;
        fine_b <= thermometer_of(code.fine);
        pending <= code != shown;
        state <= DeskewHold;
        swap <= 1'b0;
        seen <= '0;
        slot <= '0;
      end
    end else begin
      slot <= slot == SlotLast ? '0 : slot + SlotBits'(1);

      if (slot == '0 && pending) begin
        load_b <= !load_b;
        pending <= 1'b0;
      end

      if (slot > SlotBits'(DeskewSettle)) sum <= total;

      if (slot == SlotLast) begin
        sum <= '0;
        unique case (state)
          DeskewSearch0, DeskewSearch1: begin
            if (reversed) begin
              started <= 1'b0;
              if (state == DeskewSearch0) begin
                toggle_first <= toggle_here;
                state <= DeskewSearch1;
                swap <= 1'b1;
              end else begin
                target <= (toggle_first + toggle_here + HalfBits'(2)) >> 2;
                state <= DeskewMove;
              end
            end else begin
              started <= 1'b1;
              up <= !want_down;
              if ((want_down ? code_down : code_up) == code) begin
                at_end <= 1'b1;
              end else begin
                code <= want_down ? code_down : code_up;
                shown <= want_down ? code_down : code_up;
                coarse_b <= want_down ? code_down.coarse : code_up.coarse;
                fine_b <= thermometer_of(want_down ? code_down.fine : code_up.fine);
                pending <= 1'b1;
                at_end <= 1'b0;
              end
            end
          end

          // both swap states asking the same way means the skew has drifted
          // past both toggle points; a zero sum sits on a toggle point
          DeskewHold: begin
            seen[swap] <= total != 0;
            seen_down[swap] <= want_down;
            if (total != 0 && seen[!swap] && seen_down[!swap] == want_down) begin
              state <= DeskewSearch0;
              swap <= 1'b0;
            end else begin
              swap <= !swap;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule

`default_nettype wire
