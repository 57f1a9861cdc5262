`timescale 1ps / 1ps

module tb_reset;

  logic ref_clk = 1'b0;
  logic div4_clk = 1'b0;
  logic rst_n = 1'b0;
  logic early = 1'b0;
  logic psel = 1'b0;
  logic penable = 1'b0;
  logic pwrite = 1'b0;
  logic [7:0] paddr = 8'h00;
  logic [31:0] pwdata = 32'h0;
  logic [31:0] prdata;
  logic pready;
  logic pslverr;
  logic bias_en;
  logic [4:0] band;
  logic [9:0] fine;
  logic dither;
  logic [1:0] n_sel;
  logic lock;
  logic cal_fail;
  logic [2:0] state;
  logic [2:0] gear;
  logic skew_early = 1'b0;
  logic swap;
  logic [3:0] coarse_a;
  logic [15:0] fine_a;
  logic load_a;
  logic [3:0] coarse_b;
  logic [15:0] fine_b;
  logic load_b;
  logic delay_start;

  integer unknown_bits = 0;
  integer state_errors = 0;
  integer released_cycles = 0;

  pll_top dut (
    .ref_clk    (ref_clk),
    .div4_clk   (div4_clk),
    .rst_n      (rst_n),
    .early      (early),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr),
    .pwdata     (pwdata),
    .prdata     (prdata),
    .pready     (pready),
    .pslverr    (pslverr),
    .bias_en    (bias_en),
    .band       (band),
    .fine       (fine),
    .dither     (dither),
    .n_sel      (n_sel),
    .lock       (lock),
    .cal_fail   (cal_fail),
    .state      (state),
    .gear       (gear),
    .skew_early (skew_early),
    .swap       (swap),
    .coarse_a   (coarse_a),
    .fine_a     (fine_a),
    .load_a     (load_a),
    .coarse_b   (coarse_b),
    .fine_b     (fine_b),
    .load_b     (load_b),
    .delay_start (delay_start)
  );

  always #2000 ref_clk = !ref_clk;
  always #400 div4_clk = !div4_clk;

  always @(posedge ref_clk) if (rst_n) released_cycles <= released_cycles + 1;

  function automatic integer unknown_in(input logic [31:0] value);
    integer count;
    count = 0;
    for (int index = 0; index < 32; index++) begin
      if (value[index] === 1'bx || value[index] === 1'bz) count = count + 1;
    end
    return count;
  endfunction

  task automatic apb_access(input logic write, input logic [7:0] address, input logic [31:0] data,
                            output logic [31:0] read_data);
    @(negedge ref_clk);
    psel = 1'b1;
    pwrite = write;
    paddr = address;
    pwdata = data;
    @(negedge ref_clk);
    penable = 1'b1;
    @(posedge ref_clk);
    read_data = prdata;
    unknown_bits = unknown_bits + unknown_in({30'd0, pready, pslverr});
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  // every output bit, then every bit of each register read through APB
  task automatic count_unknown();
    logic [31:0] data;
    unknown_bits = unknown_bits + unknown_in(prdata) + unknown_in({31'd0, pready})
                 + unknown_in({31'd0, pslverr}) + unknown_in({31'd0, bias_en}) + unknown_in({27'd0, band})
                 + unknown_in({22'd0, fine}) + unknown_in({31'd0, dither}) + unknown_in({30'd0, n_sel})
                 + unknown_in({31'd0, lock}) + unknown_in({31'd0, cal_fail}) + unknown_in({29'd0, state})
                 + unknown_in({29'd0, gear}) + unknown_in({31'd0, swap}) + unknown_in({28'd0, coarse_a})
                 + unknown_in({16'd0, fine_a}) + unknown_in({31'd0, load_a}) + unknown_in({28'd0, coarse_b})
                 + unknown_in({16'd0, fine_b}) + unknown_in({31'd0, load_b})
                 + unknown_in({31'd0, delay_start});
    for (int address = 0; address <= 8'h2C; address = address + 4) begin
      apb_access(1'b0, 8'(address), 32'h0, data);
      unknown_bits = unknown_bits + unknown_in(data);
    end
  endtask

  initial begin
    logic [31:0] ignored;
    repeat (5) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (6) @(posedge ref_clk);
    count_unknown();

    // the normal start runs on past its 48 RESET cycles into SEARCH, with
    // div4_clk running; the band search's first trial is still under way
    while (released_cycles < 64) @(posedge ref_clk);
    if (state !== 3'd1) begin
      $display("state reads %b, not SEARCH, %0d reference cycles after release", state, released_cycles);
      state_errors = state_errors + 1;
    end
    count_unknown();

    // the deskew register and the start register: ACQUIRE at gear 3, band
    // 20, 30.5 u, after a restart
    apb_access(1'b1, 8'h28, 32'h0000_0051, ignored);
    apb_access(1'b1, 8'h1C, 32'h0007_FFF7, ignored);
    skew_early = 1'b1;
    apb_access(1'b1, 8'h04, {5'd0, 16'd31232, 5'd20, 3'd3, 3'd2}, ignored);
    apb_access(1'b1, 8'h00, 32'h0000_0015, ignored);
    repeat (6) @(posedge ref_clk);
    count_unknown();

    // GEAR with each gear-5 step code
    for (int code = 0; code < 4; code++) begin
      apb_access(1'b1, 8'h0C, {16'd450, 1'b0, 2'(code), 5'd4, 8'd40}, ignored);
      repeat (2) @(posedge ref_clk);
      count_unknown();
    end

    $display("unknown_bits = %0d", unknown_bits);
    $display("state_errors = %0d", state_errors);
    $finish(0);
  end

endmodule
