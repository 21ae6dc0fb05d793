`timescale 1ns / 1ps

module activity_tb;

  localparam int WINDOW_WORDS = 200;

  logic wclk = 1'b0;
  logic clk200 = 1'b1;

  always begin
    #2.5 clk200 = 1'b0;
    #2.5 clk200 = 1'b1;
    wclk = !wclk;
  end

  logic        rst_n = 1'b0;
  logic        idle = 1'b0;
  logic [31:0] word = '0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;
  logic [15:0] data16;
  logic [3:0]  tap;
  logic [4:0]  trim;
  logic [5:0]  dcc;
  logic        park, zcal_en, cmp_swap, cmp_strobe, div_reset;
  logic [1:0]  cmp_sel;

  atrem_logic dut (
    .wclk, .clk200, .rst_n, .idle, .word, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .data16, .tap, .trim, .dcc, .park, .zcal_en, .cmp_sel, .cmp_swap, .cmp_strobe, .cmp_q(1'b0), .div_reset
  );

  int fails = 0;

  task automatic expect_that(input bit condition, input string what);
    if (!condition) begin
      fails++;
      $display("MISS %s", what);
    end
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge wclk) begin
      reg_addr = address;
      reg_wdata = value;
      reg_we = 1'b1;
    end
    @(negedge wclk) reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge wclk) reg_addr = address;
    #1 value = reg_rdata;
  endtask

  // host words in PRBS7, so that the checker locks, held while idle is high
  logic [30:0] source = '1;

  always @(negedge wclk)
    if (!idle)
      for (int i = 0; i < 32; i++) begin
        word[i] = source[5] ^ source[6];
        source = {source[29:0], word[i]};
      end

  // PRBS7 recurrence on data16, bit 0 first
  logic        checking = 1'b0;
  logic [30:0] line = '0;
  int          line_bits = 0;
  int          stream_bits = 0;
  int          violations = 0;

  always @(negedge clk200)
    if (checking)
      for (int i = 0; i < 16; i++) begin
        if (line_bits >= 31) begin
          stream_bits++;
          if (data16[i] != (line[5] ^ line[6])) violations++;
        end
        line = {line[29:0], data16[i]};
        line_bits++;
      end

  initial begin
    string window, dump;
    logic [7:0] status;

    if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", dump))
      $fatal(1, "activity_tb needs +window=data or +window=idle, and +vcd=FILE");

    // reset, then PRBS7 with the override codes and no calibration
    repeat (4) @(posedge wclk);
    #3 rst_n = 1'b1;
    repeat (4) @(posedge wclk);
    write_register(4'd2, 8'd13);
    write_register(4'd3, 8'd47);
    write_register(4'd1, 8'd13);
    write_register(4'd0, 8'h1d);
    write_register(4'd4, 8'd1);
    repeat (20) @(posedge wclk);
    read_register(4'd5, status);
    expect_that(status == 8'h44 && !park, $sformatf("DATA with the checker locked, status %h", status));

    if (window == "idle") begin
      @(negedge wclk) idle = 1'b1;
      repeat (10) @(posedge wclk);
      read_register(4'd5, status);
      expect_that(status[2:0] == 3'd5 && park && data16 == 16'd0, $sformatf("IDLE with park high, status %h", status));
    end else begin
      checking = 1'b1;
    end

    $dumpfile(dump);
    $dumpvars(2, dut);
    repeat (WINDOW_WORDS) @(posedge wclk);

    if (window != "idle")
      expect_that(violations == 0 && stream_bits > 16 * WINDOW_WORDS,
                  $sformatf("PRBS7 on data16, %0d bits, %0d violations", stream_bits, violations));
    $display("activity_window = %s", window);
    $display("activity_fails = %0d", fails);
    $finish;
  end

endmodule
