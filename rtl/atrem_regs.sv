module atrem_regs #(
  parameter logic [1:0] MODE_RESET = 2'd0,
  parameter logic [3:0] TAP_RESET = 4'd0,
  parameter logic       BYPASS_RESET = 1'b0,
  parameter logic       TRIM_OVR_EN_RESET = 1'b0,
  parameter logic [4:0] TRIM_OVR_RESET = 5'd16,
  parameter logic       DCC_OVR_EN_RESET = 1'b0,
  parameter logic [5:0] DCC_OVR_RESET = 6'd32,
  parameter logic [7:0] BIAS_WAIT_RESET = 8'd64,
  parameter logic       TRACK_EN_RESET = 1'b1
) (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [3:0]  address,
  input  logic [7:0]  write_data,
  input  logic        write,
  output logic [7:0]  read_data,
  input  logic [2:0]  state,
  input  logic        zcal_timeout,
  input  logic        dcc_timeout,
  input  logic        rext_fault,
  input  logic        prbs_lock,
  input  logic [4:0]  trim,
  input  logic [5:0]  dcc,
  input  logic [15:0] errors,
  input  logic        inject_taken,
  input  logic        clock_on,
  input  logic        track_moved,
  output logic [1:0]  mode,
  output logic        bypass,
  output logic        trim_ovr_en,
  output logic        dcc_ovr_en,
  output logic [3:0]  tap,
  output logic [4:0]  trim_ovr,
  output logic [5:0]  dcc_ovr,
  output logic [7:0]  bias_wait,
  output logic        track_en,
  output logic        restart,
  output logic        inject,
  output logic        err_clear
);

  logic [7:0] errors_low, errors_high;
  logic       tracked;

  assign {errors_high, errors_low} = errors;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mode <= MODE_RESET;
      bypass <= BYPASS_RESET;
      trim_ovr_en <= TRIM_OVR_EN_RESET;
      dcc_ovr_en <= DCC_OVR_EN_RESET;
      tap <= TAP_RESET;
      trim_ovr <= TRIM_OVR_RESET;
      dcc_ovr <= DCC_OVR_RESET;
      bias_wait <= BIAS_WAIT_RESET;
      track_en <= TRACK_EN_RESET;
      tracked <= 1'b0;
      restart <= 1'b0;
      inject <= 1'b0;
      err_clear <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (inject_taken) inject <= 1'b0;

      // the error counter sits behind the clock gate, so the clear waits for a live edge
      if (clock_on) err_clear <= 1'b0;

      // a step the same wclk as the clear is kept
      if (write && (address == 4'd10 || (address == 4'd0 && write_data[5]))) tracked <= 1'b0;
      if (track_moved) tracked <= 1'b1;

      if (write)
        case (address)
          4'd0: begin
            {dcc_ovr_en, trim_ovr_en, bypass, mode} <= write_data[4:0];
            restart <= write_data[5];
            if (write_data[6]) inject <= 1'b1;
            if (write_data[7]) err_clear <= 1'b1;
          end
          4'd1: tap <= write_data[3:0];
          4'd2: trim_ovr <= write_data[4:0];
          4'd3: dcc_ovr <= write_data[5:0];
          4'd4: bias_wait <= write_data;
          4'd10: track_en <= write_data[0];
          default: ;
        endcase
    end

  always_comb
    case (address)
      4'd0: read_data = {err_clear, inject, restart, dcc_ovr_en, trim_ovr_en, bypass, mode};
      4'd1: read_data = {4'd0, tap};
      4'd2: read_data = {3'd0, trim_ovr};
      4'd3: read_data = {2'd0, dcc_ovr};
      4'd4: read_data = bias_wait;
      4'd5: read_data = {tracked, prbs_lock, rext_fault, dcc_timeout, zcal_timeout, state};
      4'd6: read_data = {3'd0, trim};
      4'd7: read_data = {2'd0, dcc};
      4'd8: read_data = errors_low;
      4'd9: read_data = errors_high;
      4'd10: read_data = {7'd0, track_en};
      default: read_data = 8'd0;
    endcase

endmodule
