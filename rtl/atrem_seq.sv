module atrem_seq #(
  parameter int WAKE_WAIT = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       released,
  input  logic       idle,
  input  logic       bypass,
  input  logic       trim_override,
  input  logic       dcc_override,
  input  logic       restart,
  input  logic [7:0] bias_wait,
  input  logic       trim_done,
  input  logic       dcc_done,
  output logic [2:0] state,
  output logic       park,
  output logic       zcal_en,
  output logic       sending,
  output logic       trim_run,
  output logic       dcc_run,
  output logic       serving
);

  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] ZCAL = 3'd2;
  localparam logic [2:0] DCC = 3'd3;
  localparam logic [2:0] DATA = 3'd4;
  localparam logic [2:0] IDLE = 3'd5;
  localparam logic [7:0] WAKE_LAST = 8'(WAKE_WAIT - 1);

  logic [2:0] next;
  logic [7:0] count;
  logic       asleep;
  logic       bias_over;

  assign bias_over = {1'b0, count} + 9'd1 >= {1'b0, bias_wait};

  // next state
  always_comb begin
    next = state;
    case (state)
      RESET: if (released) next = bypass ? DATA : BIAS;
      BIAS:
        if (bias_over) begin
          if (!trim_override) next = ZCAL;
          else if (!dcc_override) next = DCC;
          else next = DATA;
        end
      ZCAL: if (trim_done) next = dcc_override ? DATA : DCC;
      DCC: if (dcc_done) next = DATA;
      DATA: if (idle) next = IDLE;
      IDLE: if (!idle && count == WAKE_LAST) next = DATA;
      default: next = RESET;
    endcase
    if (restart && state != RESET) next = BIAS;
  end

  // The sequencer leaves RESET on the first stage of the reset synchroniser, one wclk before the other
  // registers are released, so that a trained start is in DATA two wclk after rst_n rises. Only one
  // state bit changes on that edge, which lets the state register serve as the second stage.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= RESET;
      count <= '0;
      asleep <= 1'b0;
      park <= 1'b1;
      zcal_en <= 1'b0;
    end else begin
      state <= next;

      if (next != state || restart || (state == IDLE && idle)) count <= '0;
      else if (state == BIAS || state == IDLE) count <= count + 8'd1;

      // park and stop the clocks two wclk into idle, after the gearbox has sent its last word and a zero
      asleep <= state == IDLE && idle;
      park <= next == RESET || (next == IDLE && idle && asleep);

      zcal_en <= next == ZCAL;
    end

  assign sending = state == DATA;
  assign trim_run = state == ZCAL;
  assign dcc_run = state == DCC;
  assign serving = state == DATA || state == IDLE;

endmodule
