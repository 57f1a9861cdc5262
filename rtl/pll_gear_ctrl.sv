`default_nettype none

module pll_gear_ctrl
  import pll_pkg::*;
(
  input  logic                ref_clk,
  input  logic                rst_n,
  input  logic                run,
  input  logic                fallback,
  input  logic [GearBits-1:0] start_gear,
  input  logic [7:0]          min_cycles,
  input  logic [4:0]          shift_threshold,
  input  logic signed [7:0]   shift_sum,
  output logic [GearBits-1:0] gear,
  output logic [GearBits-1:0] gear_next,
  output logic [7:0]          gear_cycles,
  output logic                shift
);

  logic [GearBits-1:0] start;
  logic [7:0] magnitude;

  always_comb begin
    if (start_gear < GearFirst) start = GearFirst;
    else if (start_gear > GearLast) start = GearLast;
    else start = start_gear;
  end

  // shift once the gear has run its count and the phase is centred
  assign magnitude = shift_sum < 0 ? 8'(-shift_sum) : 8'(shift_sum);
  assign shift = run && !fallback && gear != GearLast && gear_cycles >= min_cycles
                 && magnitude <= {3'b000, shift_threshold};
  assign gear_next = fallback ? GearFallback : shift ? gear + 1'b1 : gear;

  // gear_cycles counts decisions taken in this gear, the shift edge included
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gear <= GearFirst;
      gear_cycles <= '0;
    end else if (!run) begin
      gear <= start;
      gear_cycles <= '0;
    end else if (shift || fallback) begin
      gear <= gear_next;
      gear_cycles <= 8'd1;
    end else if (gear_cycles != '1) begin
      gear_cycles <= gear_cycles + 1'b1;
    end
  end

endmodule

`default_nettype wire
