module atrem_logic #(
  parameter logic [1:0] MODE_RESET = 2'd0,        // 0 mission, 1 PRBS7, 2 PRBS15, 3 PRBS31
  parameter logic [3:0] TAP_RESET = 4'd0,
  parameter logic       BYPASS_RESET = 1'b0,
  parameter logic       TRIM_OVR_EN_RESET = 1'b0,
  parameter logic [4:0] TRIM_OVR_RESET = 5'd16,
  parameter logic       DCC_OVR_EN_RESET = 1'b0,
  parameter logic [5:0] DCC_OVR_RESET = 6'd32,
  parameter logic [7:0] BIAS_WAIT_RESET = 8'd64,
  parameter logic       TRACK_EN_RESET = 1'b1
) (
  input  logic        wclk, clk200, rst_n, idle,
  input  logic [31:0] word,
  input  logic [3:0]  reg_addr,  input logic [7:0] reg_wdata,  input logic reg_we,
  output logic [7:0]  reg_rdata,
  output logic [15:0] data16,
  output logic [3:0]  tap,  output logic [4:0] trim,  output logic [5:0] dcc,
  output logic        park, zcal_en,
  output logic [1:0]  cmp_sel,  output logic cmp_swap, cmp_strobe,
  input  logic        cmp_q,
  output logic        div_reset
);

  logic        reset_meta, reset_n;
  logic        idle_meta, idle_sync;
  logic        clock_on, wclk_gated, clk200_gated;

  logic [2:0]  state;
  logic        sending, serving, trim_run, dcc_run, zcal_train;

  logic [1:0]  mode;
  logic        bypass, trim_ovr_en, dcc_ovr_en;
  logic [4:0]  trim_ovr;
  logic [5:0]  dcc_ovr;
  logic [7:0]  bias_wait;
  logic        restart, inject, err_clear, track_en;

  logic [4:0]  trim_found, trim_code;
  logic [1:0]  trim_sel;
  logic        trim_swap, trim_strobe, trim_done, zcal_timeout, rext_fault;
  logic [5:0]  dcc_found, dcc_code;
  logic [1:0]  dcc_sel;
  logic        dcc_swap, dcc_strobe, dcc_done, dcc_timeout, unused_dcc_fault;

  logic        trim_owned, dcc_owned;
  logic [1:0]  track_sel;
  logic        track_swap, track_strobe, bridge_on, track_moved;

  logic [31:0] generated, outgoing;
  logic [15:0] errors;
  logic        prbs_lock, inject_taken;

  // divider reset
  // Taken from rst_n and not from reset_n, because wclk stops while the divider is held and reset_n
  // would never be released. The slice releases the divider on ck.
  assign div_reset = !rst_n;

  // synchronisers
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else {reset_n, reset_meta} <= {reset_meta, 1'b1};

  always_ff @(posedge wclk or negedge reset_n)
    if (!reset_n) {idle_sync, idle_meta} <= 2'b00;
    else {idle_sync, idle_meta} <= {idle_meta, idle};

  // clock gates
  assign clock_on = !park;

  sky130_fd_sc_hd__dlclkp_1 word_clock_gate (.GCLK(wclk_gated), .GATE(clock_on), .CLK(wclk));
  sky130_fd_sc_hd__dlclkp_1 half_clock_gate (.GCLK(clk200_gated), .GATE(clock_on), .CLK(clk200));

  atrem_seq sequencer (
    .clk(wclk), .rst_n, .released(reset_meta), .idle(idle_sync), .bypass,
    .trim_override(trim_ovr_en), .dcc_override(dcc_ovr_en), .restart, .bias_wait,
    .trim_done, .dcc_done, .state, .park, .zcal_en(zcal_train), .sending, .trim_run, .dcc_run, .serving
  );

  atrem_regs #(
    .MODE_RESET(MODE_RESET), .TAP_RESET(TAP_RESET), .BYPASS_RESET(BYPASS_RESET),
    .TRIM_OVR_EN_RESET(TRIM_OVR_EN_RESET), .TRIM_OVR_RESET(TRIM_OVR_RESET),
    .DCC_OVR_EN_RESET(DCC_OVR_EN_RESET), .DCC_OVR_RESET(DCC_OVR_RESET),
    .BIAS_WAIT_RESET(BIAS_WAIT_RESET), .TRACK_EN_RESET(TRACK_EN_RESET)
  ) registers (
    .clk(wclk), .reset_n, .address(reg_addr), .write_data(reg_wdata), .write(reg_we),
    .read_data(reg_rdata), .state, .zcal_timeout, .dcc_timeout, .rext_fault, .prbs_lock,
    .trim, .dcc, .errors, .inject_taken, .clock_on, .track_moved, .mode, .bypass, .trim_ovr_en, .dcc_ovr_en,
    .tap, .trim_ovr, .dcc_ovr, .bias_wait, .track_en, .restart, .inject, .err_clear
  );

  // calibration loops
  atrem_cal #(
    .WIDTH(5), .WAIT(8), .TIMEOUT(1024), .RANGE_CHECK(1'b1), .LOOP_SELECT(2'd1)
  ) trim_loop (
    .clk(wclk_gated), .reset_n, .run(trim_run), .cmp_q, .code(trim_found), .cmp_sel(trim_sel),
    .cmp_swap(trim_swap), .cmp_strobe(trim_strobe), .done(trim_done), .timeout(zcal_timeout),
    .fault(rext_fault)
  );

  // 80 wclk, because 40 left about 0.05 mV of the last step in the duty sensor, and a trip that close
  // to a code made the loop follow its own steps over three codes into its time-out
  atrem_cal #(
    .WIDTH(6), .WAIT(80), .TIMEOUT(4096), .RANGE_CHECK(1'b0), .LOOP_SELECT(2'd0)
  ) dcc_loop (
    .clk(wclk_gated), .reset_n, .run(dcc_run), .cmp_q, .code(dcc_found), .cmp_sel(dcc_sel),
    .cmp_swap(dcc_swap), .cmp_strobe(dcc_strobe), .done(dcc_done), .timeout(dcc_timeout),
    .fault(unused_dcc_fault)
  );

  // tracking in DATA, only of a code whose loop converged and is not overridden
  always_ff @(posedge wclk_gated or negedge reset_n)
    if (!reset_n) begin
      trim_owned <= 1'b0;
      dcc_owned <= 1'b0;
    end else begin
      if (trim_run) trim_owned <= trim_done && !zcal_timeout && !rext_fault;
      if (dcc_run) dcc_owned <= dcc_done && !dcc_timeout;
    end

  atrem_track tracker (
    .clk(wclk_gated), .reset_n, .follow(!serving), .running(sending && track_en),
    .trim_enable(track_en && trim_owned && !trim_ovr_en), .dcc_enable(track_en && dcc_owned && !dcc_ovr_en),
    .trim_trained(trim_found), .dcc_trained(dcc_found), .cmp_q, .trim(trim_code), .dcc(dcc_code),
    .cmp_sel(track_sel), .cmp_swap(track_swap), .cmp_strobe(track_strobe), .bridge_on, .moved(track_moved)
  );

  assign trim = trim_ovr_en ? trim_ovr : trim_code;
  assign dcc = dcc_ovr_en ? dcc_ovr : dcc_code;
  assign zcal_en = zcal_train || bridge_on;

  // comparator
  assign cmp_sel = trim_run ? trim_sel : dcc_run ? dcc_sel : track_sel;
  assign cmp_swap = trim_run ? trim_swap : dcc_run ? dcc_swap : track_swap;
  assign cmp_strobe = trim_strobe || dcc_strobe || track_strobe;

  // data path
  atrem_prbs #(.MODE_RESET(MODE_RESET)) prbs (
    .clk(wclk_gated), .reset_n, .mode, .advance(sending), .inject, .clear(err_clear), .word,
    .generated, .errors, .lock(prbs_lock)
  );

  assign inject_taken = sending && mode != 2'd0;
  assign outgoing = !sending ? '0 : mode == 2'd0 ? word : generated;

  atrem_gearbox gearbox (
    .wclk(wclk_gated), .clk200(clk200_gated), .reset_n, .word(outgoing), .data16
  );

endmodule
