`timescale 1ns / 1ps

module smoke_tb;

  logic wclk = 1'b0;
  logic clk200 = 1'b1;
  int   fails = 0;
  int   checks = 0;

  always begin
    #2.5 clk200 = 1'b0;
    #2.5 clk200 = 1'b1;
    wclk = !wclk;
  end

  task automatic expect_that(input bit condition, input string what);
    checks++;
    if (condition) begin
      $display("PASS %s", what);
    end else begin
      fails++;
      $display("MISS %s", what);
    end
  endtask

  // trainee and its plant

  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;
  logic [15:0] data16;
  logic [3:0]  tap;
  logic [4:0]  trim;
  logic [5:0]  dcc;
  logic        park, zcal_en, cmp_swap, cmp_strobe;
  logic [1:0]  cmp_sel;
  logic        cmp_q = 1'b0;

  atrem_logic #(.BIAS_WAIT_RESET(8'd8)) trainee (
    .wclk, .clk200, .rst_n, .idle(1'b0), .word(32'd0), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .data16, .tap, .trim, .dcc, .park, .zcal_en, .cmp_sel, .cmp_swap, .cmp_strobe, .cmp_q
  );

  real rext_mv = 800.0;
  real bridge_balance = 19.4;
  real duty_balance = 52.3;
  real offset_mv = 0.0;
  real sensor_mv = 0.0;

  // bridge 8.5 mV a trim code, sensor 6 mV a dcc code with an 80 ns time constant
  always @(posedge wclk)
    sensor_mv <= sensor_mv + (6.0 * (dcc - duty_balance) - sensor_mv) * 0.1175;

  always @(posedge cmp_strobe) begin
    real difference;
    case (cmp_sel)
      2'd0: difference = sensor_mv;
      2'd1: difference = 8.5 * (trim - bridge_balance);
      2'd2: difference = rext_mv - 600.0;
      default: difference = rext_mv - 1000.0;
    endcase
    if (cmp_swap) difference = -difference;
    #2 cmp_q = difference + offset_mv > 0.0;
  end

  // handshake monitors
  realtime select_change = 0, dcc_change = 0, last_rise = -100, rise = 0;
  int handshake_errors = 0;

  always @(cmp_sel or cmp_swap) select_change = $realtime;
  always @(dcc) dcc_change = $realtime;

  always @(posedge cmp_strobe) begin
    rise = $realtime;
    if (rise - select_change < 9.9) handshake_errors++;
    if (rise - last_rise < 39.9) handshake_errors++;
    if (trainee.dcc_run && rise - dcc_change < 399.9) handshake_errors++;
    last_rise = rise;
  end

  always @(negedge cmp_strobe)
    if (rise > 0 && ($realtime - rise < 9.9 || $realtime - rise > 10.1)) handshake_errors++;

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge wclk) reg_addr = address;
    #1 value = reg_rdata;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge wclk) begin
      reg_addr = address;
      reg_wdata = value;
      reg_we = 1'b1;
    end
    @(negedge wclk) reg_we = 1'b0;
  endtask

  task automatic train(output int clocks);
    rst_n = 1'b0;
    repeat (4) @(posedge wclk);
    #3 rst_n = 1'b1;
    clocks = 0;
    while (trainee.state != 3'd4 && clocks < 8000) begin
      @(posedge wclk);
      clocks++;
    end
  endtask

  // trained start, PRBS and idle

  logic        trained_rst_n = 1'b0;
  logic        idle = 1'b0;
  logic [31:0] word = 32'd0;
  logic [3:0]  trained_addr = 4'd0;
  logic [7:0]  trained_wdata = 8'd0;
  logic        trained_we = 1'b0;
  logic [7:0]  trained_rdata;
  logic [15:0] trained_data16;
  logic [3:0]  trained_tap;
  logic [4:0]  trained_trim;
  logic [5:0]  trained_dcc;
  logic        trained_park, trained_zcal_en, trained_swap, trained_strobe, trained_div_reset;
  logic [1:0]  trained_sel;

  atrem_logic #(
    .MODE_RESET(2'd1), .TAP_RESET(4'd13), .BYPASS_RESET(1'b1), .TRIM_OVR_EN_RESET(1'b1),
    .TRIM_OVR_RESET(5'd13), .DCC_OVR_EN_RESET(1'b1), .DCC_OVR_RESET(6'd47)
  ) trained (
    .wclk, .clk200, .rst_n(trained_rst_n), .idle, .word, .reg_addr(trained_addr), .reg_wdata(trained_wdata),
    .reg_we(trained_we), .reg_rdata(trained_rdata), .data16(trained_data16), .tap(trained_tap),
    .trim(trained_trim), .dcc(trained_dcc), .park(trained_park), .zcal_en(trained_zcal_en), .cmp_sel(trained_sel),
    .cmp_swap(trained_swap), .cmp_strobe(trained_strobe), .cmp_q(1'b0), .div_reset(trained_div_reset)
  );

  task automatic trained_write(input logic [3:0] address, input logic [7:0] value);
    @(negedge wclk) begin
      trained_addr = address;
      trained_wdata = value;
      trained_we = 1'b1;
    end
    @(negedge wclk) trained_we = 1'b0;
  endtask

  task automatic trained_read(input logic [3:0] address, output logic [7:0] value);
    @(negedge wclk) trained_addr = address;
    #1 value = trained_rdata;
  endtask

  // serial check of data16, bit 0 first, against the recurrence of the current polynomial
  int        near_tap = 6, far_tap = 7;
  logic [30:0] line = '0;
  int        line_bits = 0;
  int        violations = 0;
  int        stream_bits = 0;
  int        nonzero_while_parked = 0;

  always @(negedge clk200) begin
    if (trained_park && trained_data16 != 16'd0) nonzero_while_parked++;
    if (trained.state == 3'd4 && (line_bits > 0 || trained_data16 != 16'd0))
      for (int i = 0; i < 16; i++) begin
        if (line_bits >= 31) begin
          stream_bits++;
          if (trained_data16[i] != (line[near_tap - 1] ^ line[far_tap - 1])) violations++;
        end
        line = {line[29:0], trained_data16[i]};
        line_bits++;
      end
  end

  logic [30:0] source = '1;
  logic [31:0] flip = '0;
  logic        zero_word = 1'b0;

  // reference PRBS7 words for the checker, with chosen bits flipped
  always @(negedge wclk) begin
    logic [31:0] value;
    for (int i = 0; i < 32; i++) begin
      value[i] = source[5] ^ source[6];
      source = {source[29:0], value[i]};
    end
    word = zero_word ? '0 : value ^ flip;
    flip = '0;
  end

  task automatic stream_for(input int near, input int far, input int words);
    near_tap = near;
    far_tap = far;
    line_bits = 0;
    violations = 0;
    stream_bits = 0;
    repeat (words) @(posedge wclk);
  endtask

  function automatic bit beside(input int code, input int reference_code);
    return code - reference_code >= -1 && code - reference_code <= 1;
  endfunction

  // cases

  initial begin
    int clocks, zero_trim, zero_dcc, wake;
    logic [7:0] value, status;

    // training with the comparator offset at 0, +20 and -20 mV
    train(clocks);
    zero_trim = trim;
    zero_dcc = dcc;
    read_register(4'd5, status);
    $display("trained in %0d wclk, trim %0d, dcc %0d", clocks, trim, dcc);
    expect_that(status == 8'h04, "training reaches DATA with no flag");
    expect_that(trim >= 19 && trim <= 20 && dcc >= 52 && dcc <= 53, "codes beside the balance points");

    offset_mv = 20.0;
    train(clocks);
    $display("offset +20 mV: %0d wclk, trim %0d, dcc %0d", clocks, trim, dcc);
    expect_that(trainee.state == 3'd4 && beside(trim, zero_trim) && beside(dcc, zero_dcc),
                "offset +20 mV cancels to one code");
    offset_mv = -20.0;
    train(clocks);
    $display("offset -20 mV: %0d wclk, trim %0d, dcc %0d", clocks, trim, dcc);
    expect_that(trainee.state == 3'd4 && beside(trim, zero_trim) && beside(dcc, zero_dcc),
                "offset -20 mV cancels to one code");
    offset_mv = 0.0;

    // reference resistor out of range
    rext_mv = 480.0;
    train(clocks);
    read_register(4'd5, status);
    $display("rext low: %0d wclk, status %h, trim %0d, dcc %0d", clocks, status, trim, dcc);
    expect_that(status == 8'h2c && trim == 16 && beside(dcc, zero_dcc), "rext 240 ohm times out at mid-scale");
    rext_mv = 1120.0;
    train(clocks);
    read_register(4'd5, status);
    expect_that(status == 8'h2c && trim == 16, "rext 560 ohm times out at mid-scale");
    rext_mv = 800.0;

    // duty sensor that never crosses, so the loop pins at the top code
    duty_balance = 90.0;
    train(clocks);
    read_register(4'd5, status);
    $display("dcc pinned: %0d wclk, status %h, dcc %0d", clocks, status, dcc);
    expect_that(status == 8'h14 && dcc == 32, "pinned dcc times out at mid-scale");
    duty_balance = 52.3;
    expect_that(handshake_errors == 0, "comparator handshake and dcc wait held");

    // overrides skip their loops and restart reruns the sequence
    write_register(4'd2, 8'd9);
    write_register(4'd0, 8'h28);
    clocks = 0;
    while (trainee.state != 3'd4 || clocks < 4) begin
      @(posedge wclk);
      clocks++;
    end
    expect_that(trim == 9 && beside(dcc, zero_dcc), "trim override with dcc retrained after restart");

    // register read-back
    write_register(4'd1, 8'd11);
    write_register(4'd3, 8'd45);
    write_register(4'd4, 8'd200);
    read_register(4'd1, value);
    expect_that(value == 8'd11 && tap == 4'd11, "tap reads back");
    read_register(4'd2, value);
    expect_that(value == 8'd9, "trim_ovr reads back");
    read_register(4'd3, value);
    expect_that(value == 8'd45, "dcc_ovr reads back");
    read_register(4'd4, value);
    expect_that(value == 8'd200, "bias_wait reads back");
    read_register(4'd0, value);
    expect_that(value == 8'h08, "ctrl reads back with the restart cleared");
    read_register(4'd6, value);
    expect_that(value == 8'd9, "trim in use reads back");
    read_register(4'd12, value);
    expect_that(value == 8'd0, "unused address reads 0");

    // trained start
    repeat (2) @(negedge wclk);
    expect_that(trained_div_reset === 1'b1, "divider reset asserted while rst_n is low");
    trained_rst_n = 1'b1;
    #1 expect_that(trained_div_reset === 1'b0, "divider reset follows rst_n without a clock");
    @(posedge wclk);
    @(posedge wclk);
    #1 expect_that(trained.state == 3'd4 && trained_park == 1'b0 && trained_trim == 13 && trained_dcc == 47 && trained_tap == 13,
                   "trained start in DATA two wclk after release with the override codes");

    // PRBS7, PRBS15, PRBS31 at the pad order, and one injected error
    stream_for(6, 7, 200);
    expect_that(violations == 0 && stream_bits > 6000, $sformatf("PRBS7 on data16, %0d bits", stream_bits));
    trained_write(4'd0, 8'h1e);
    stream_for(6, 7, 8);
    stream_for(14, 15, 200);
    expect_that(violations == 0 && stream_bits > 6000, "PRBS15 on data16");
    trained_write(4'd0, 8'h1f);
    stream_for(6, 7, 8);
    stream_for(28, 31, 200);
    expect_that(violations == 0 && stream_bits > 6000, "PRBS31 on data16");
    trained_write(4'd0, 8'h1d);
    stream_for(6, 7, 8);
    stream_for(6, 7, 20);
    trained_write(4'd0, 8'h5d);
    repeat (20) @(posedge wclk);
    expect_that(violations == 3, "one injected bit breaks the PRBS7 recurrence three times");

    // checker on the word input, errors counted exactly
    begin
      logic [7:0] low, high;
      zero_word = 1'b1;
      trained_write(4'd0, 8'h1e);
      trained_write(4'd0, 8'h1d);
      repeat (10) @(posedge wclk);
      trained_read(4'd5, status);
      expect_that(!status[6], "checker refuses a stuck zero word");
      zero_word = 1'b0;
      repeat (10) @(posedge wclk);
      trained_read(4'd5, status);
      expect_that(status[6], "checker locks on PRBS7");
      trained_write(4'd0, 8'h9d);
      repeat (4) @(posedge wclk);
      flip = 32'h8000_0101;
      repeat (3) @(posedge wclk);
      flip = 32'h0001_0000;
      repeat (4) @(posedge wclk);
      trained_read(4'd8, low);
      trained_read(4'd9, high);
      expect_that({high, low} == 16'd4, $sformatf("four flipped bits counted, read %0d", {high, low}));
    end

    // idle and wake with the codes held
    repeat (5) @(negedge wclk);
    idle = 1'b1;
    repeat (6) @(posedge wclk);
    #1 expect_that(trained_park && trained.state == 3'd5, "park high in idle");
    repeat (40) @(posedge wclk);
    @(negedge wclk) idle = 1'b0;
    wake = 0;
    while (trained.state != 3'd4 && wake < 100) begin
      @(posedge wclk);
      wake++;
    end
    $display("wake %0d wclk after idle falls", wake);
    expect_that(wake <= 20 && trained_trim == 13 && trained_dcc == 47 && trained_tap == 13, "wake with the codes held");
    expect_that(nonzero_while_parked == 0, "data16 is 0 while parked");
    stream_for(6, 7, 60);
    expect_that(violations == 0 && stream_bits > 1500, "PRBS7 resumes after wake");

    $display("smoke_checks = %0d", checks);
    $display("smoke_fails = %0d", fails);
    $finish;
  end

endmodule
