`default_nettype none

module pll_regs
  import pll_pkg::*;
(
  input  logic                       ref_clk,
  input  logic                       rst_n,

  input  logic                       psel,
  input  logic                       penable,
  input  logic                       pwrite,
  input  logic [7:0]                 paddr,
  input  logic [31:0]                pwdata,
  output logic [31:0]                prdata,
  output logic                       pready,
  output logic                       pslverr,

  output config_t                    cfg,
  output deskew_config_t             deskew_cfg,
  output logic                       restart,
  output logic                       search_restart,

  input  logic [StateBits-1:0]       state,
  input  logic [GearBits-1:0]        gear,
  input  logic [BandBits-1:0]        band,
  input  logic [IntBits-1:0]         fine_int,
  input  logic                       lock,
  input  logic                       cal_fail,
  input  logic                       bias_en,
  input  logic                       deskew_run,
  input  logic [CoarseBits-1:0]      coarse_b,
  input  logic [ThermometerBits-1:0] fine_b,
  input  logic                       swap,
  input  logic [DeskewStateBits-1:0] deskew_state,
  input  logic                       deskew_converged,
  input  logic                       deskew_at_end,
  input  logic [CountBits-1:0]       search_count,
  input  logic [CountBits-1:0]       monitor_count
);

  localparam logic [7:0] AddrCtrl = 8'h00;
  localparam logic [7:0] AddrStart = 8'h04;
  localparam logic [7:0] AddrKi = 8'h08;
  localparam logic [7:0] AddrGear = 8'h0C;
  localparam logic [7:0] AddrLock = 8'h10;
  localparam logic [7:0] AddrSearch = 8'h14;
  localparam logic [7:0] AddrOverride = 8'h18;
  localparam logic [7:0] AddrDelayA = 8'h1C;
  localparam logic [7:0] AddrStatus = 8'h20;
  localparam logic [7:0] AddrCount = 8'h24;
  localparam logic [7:0] AddrDeskew = 8'h28;
  localparam logic [7:0] AddrDeskewStatus = 8'h2C;

  logic mapped;
  logic write;
  logic [31:0] read_value;

  always_comb begin
    unique case (paddr)
      AddrCtrl, AddrStart, AddrKi, AddrGear, AddrLock, AddrSearch, AddrOverride, AddrDelayA,
      AddrStatus, AddrCount, AddrDeskew, AddrDeskewStatus: mapped = 1'b1;
      default: mapped = 1'b0;
    endcase
  end

  // no wait states
  assign pready = 1'b1;
  assign pslverr = psel && penable && !mapped;
  assign write = psel && penable && pwrite && mapped;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cfg <= reset_config();
      deskew_cfg <= reset_deskew_config();
      restart <= 1'b0;
      search_restart <= 1'b0;
    end else begin
      restart <= 1'b0;
      search_restart <= 1'b0;
      if (write) begin
        unique case (paddr)
          AddrCtrl: begin
            cfg.n_sel <= pwdata[1:0];
            cfg.auto_relock <= pwdata[2];
            // a new N, or any write while failed or parked, reruns the search
            restart <= pwdata[4];
            search_restart <= !pwdata[4] && (pwdata[1:0] != cfg.n_sel || state == StateFail
                                             || state == StateParked);
          end
          AddrStart: begin
            cfg.start_state <= pwdata[2:0];
            cfg.start_gear <= pwdata[5:3];
            cfg.start_band <= pwdata[10:6];
            cfg.start_word <= pwdata[26:11];
          end
          AddrKi: cfg.ki_codes <= pwdata[19:0];
          AddrGear: begin
            cfg.gear_min_cycles <= pwdata[7:0];
            cfg.shift_threshold <= pwdata[12:8];
            cfg.gear5_kp_select <= pwdata[14:13];
            cfg.acquire_limit <= pwdata[31:16];
          end
          AddrLock: begin
            cfg.lock_window <= pwdata[6:0];
            cfg.lock_threshold <= pwdata[13:7];
            cfg.loss_threshold <= pwdata[20:14];
          end
          AddrSearch: begin
            cfg.reset_cycles <= pwdata[7:0];
            cfg.band_step_units <= pwdata[15:8];
          end
          AddrOverride: begin
            cfg.band_override <= pwdata[0];
            cfg.override_band <= pwdata[5:1];
            cfg.fine_override <= pwdata[6];
            cfg.override_word <= pwdata[22:7];
          end
          AddrDelayA: begin
            deskew_cfg.coarse_a <= pwdata[3:0];
            deskew_cfg.fine_a <= pwdata[19:4];
          end
          AddrDeskew: begin
            cfg.deskew_en <= pwdata[0];
            deskew_cfg.carry_fine <= pwdata[8:4];
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    read_value = '0;
    unique case (paddr)
      AddrCtrl: read_value[2:0] = {cfg.auto_relock, cfg.n_sel};
      AddrStart: read_value[26:0] = {cfg.start_word, cfg.start_band, cfg.start_gear, cfg.start_state};
      AddrKi: read_value[19:0] = cfg.ki_codes;
      AddrGear: read_value = {cfg.acquire_limit, 1'b0, cfg.gear5_kp_select, cfg.shift_threshold,
                              cfg.gear_min_cycles};
      AddrLock: read_value[20:0] = {cfg.loss_threshold, cfg.lock_threshold, cfg.lock_window};
      AddrSearch: read_value[15:0] = {cfg.band_step_units, cfg.reset_cycles};
      AddrOverride: read_value[22:0] = {cfg.override_word, cfg.fine_override, cfg.override_band,
                                        cfg.band_override};
      AddrDelayA: read_value[19:0] = {deskew_cfg.fine_a, deskew_cfg.coarse_a};
      AddrStatus: read_value[20:0] = {deskew_run, bias_en, cal_fail, lock, fine_int, band, gear, state};
      AddrCount: read_value = {4'd0, monitor_count, 4'd0, search_count};
      AddrDeskew: read_value[8:0] = {deskew_cfg.carry_fine, 3'd0, cfg.deskew_en};
      AddrDeskewStatus: read_value[25:0] = {deskew_at_end, deskew_converged, deskew_state, swap, fine_b,
                                            coarse_b};
      default: ;
    endcase
  end

  assign prdata = psel && !pwrite ? read_value : '0;

endmodule

`default_nettype wire
