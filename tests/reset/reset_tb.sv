`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 46;
  localparam int CLOCKS = 400;

  logic        wclk = 1'b0;
  logic        clk200 = 1'b1;
  logic        rst_n = 1'b0;
  logic        idle = 1'b0;
  logic [31:0] word = 32'hc3a5_96f0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_we = 1'b0;
  logic        cmp_q = 1'b0;
  logic        released = 1'b0;

  logic [OUTPUT_BITS-1:0] plain_out, trained_out;
  logic [OUTPUT_BITS-1:0] plain_seen = '0, trained_seen = '0;
  int samples = 0;
  int data_words = 0;

  atrem_logic plain (
    .wclk, .clk200, .rst_n, .idle, .word, .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata(plain_out[44:37]), .data16(plain_out[36:21]), .tap(plain_out[20:17]),
    .trim(plain_out[16:12]), .dcc(plain_out[11:6]), .park(plain_out[5]), .zcal_en(plain_out[4]),
    .cmp_sel(plain_out[3:2]), .cmp_swap(plain_out[1]), .cmp_strobe(plain_out[0]), .cmp_q,
    .div_reset(plain_out[45])
  );

  atrem_logic #(
    .MODE_RESET(2'd1), .TAP_RESET(4'd13), .BYPASS_RESET(1'b1), .TRIM_OVR_EN_RESET(1'b1),
    .TRIM_OVR_RESET(5'd13), .DCC_OVR_EN_RESET(1'b1), .DCC_OVR_RESET(6'd47)
  ) trained (
    .wclk, .clk200, .rst_n, .idle, .word, .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata(trained_out[44:37]), .data16(trained_out[36:21]), .tap(trained_out[20:17]),
    .trim(trained_out[16:12]), .dcc(trained_out[11:6]), .park(trained_out[5]),
    .zcal_en(trained_out[4]), .cmp_sel(trained_out[3:2]), .cmp_swap(trained_out[1]),
    .cmp_strobe(trained_out[0]), .cmp_q, .div_reset(trained_out[45])
  );

  // wclk rises with every other clk200 rise
  always begin
    #2.5 clk200 = 1'b0;
    #2.5 clk200 = 1'b1;
    wclk = !wclk;
  end

  // every register is read in turn, and the comparator answers with a fixed pattern
  always @(negedge wclk) begin
    reg_addr <= reg_addr + 4'd1;
    cmp_q <= reg_addr[0] ^ reg_addr[2];
  end

  // after release, sample every output bit once in each clk200 cycle
  always @(negedge clk200)
    if (released) begin
      samples++;
      for (int i = 0; i < OUTPUT_BITS; i++) begin
        if (plain_out[i] !== 1'b0 && plain_out[i] !== 1'b1) plain_seen[i] = 1'b1;
        if (trained_out[i] !== 1'b0 && trained_out[i] !== 1'b1) trained_seen[i] = 1'b1;
      end
      if (trained_out[36:21] !== 16'd0) data_words++;
    end

  initial begin
    repeat (8) @(posedge wclk);
    #3 rst_n = 1'b1;
    released = 1'b1;
    repeat (CLOCKS) @(posedge wclk);
    #1;

    // a run in which nothing moved proves nothing
    if (samples < CLOCKS || data_words == 0 || trained_out[5] !== 1'b0 || plain_out[5] !== 1'b0)
      $fatal(1, "reset test did not run: %0d samples, %0d data words", samples, data_words);

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", $countones(plain_seen) + $countones(trained_seen));
    $finish;
  end

endmodule
