module atrem_track #(
  parameter int STEP_PAIRS = 16,
  parameter int TURN_PAIRS = 4096,
  parameter int DUTY_PERIOD = 64,
  parameter int BRIDGE_PERIOD = 512,
  parameter int QUIET = 40,
  parameter int WARM = 8
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       follow,
  input  logic       running,
  input  logic       trim_enable,
  input  logic       dcc_enable,
  input  logic [4:0] trim_trained,
  input  logic [5:0] dcc_trained,
  input  logic       cmp_q,
  output logic [4:0] trim,
  output logic [5:0] dcc,
  output logic [1:0] cmp_sel,
  output logic       cmp_swap,
  output logic       cmp_strobe,
  output logic       bridge_on,
  output logic       moved
);

  localparam logic [1:0] DUTY = 2'd0;
  localparam logic [1:0] BRIDGE = 2'd1;
  localparam int DUTY_BITS = $clog2(DUTY_PERIOD);
  localparam int BRIDGE_BITS = $clog2(BRIDGE_PERIOD);
  localparam int QUIET_BITS = $clog2(QUIET);
  localparam int WAIT_BITS = $clog2(WARM + 1);
  localparam logic [DUTY_BITS-1:0] DUTY_LAST = DUTY_BITS'(DUTY_PERIOD - 1);
  localparam logic [BRIDGE_BITS-1:0] BRIDGE_LAST = BRIDGE_BITS'(BRIDGE_PERIOD - 1);
  localparam logic [QUIET_BITS-1:0] QUIET_LAST = QUIET_BITS'(QUIET - 1);

  typedef enum logic [1:0] {REST, ARM, STRAIGHT, SWAPPED} phase_t;

  phase_t                 phase;
  logic [WAIT_BITS-1:0]   wait_count;
  logic [DUTY_BITS-1:0]   duty_timer;
  logic [BRIDGE_BITS-1:0] bridge_timer;
  logic [QUIET_BITS-1:0]  quiet;
  logic                   straight_down;
  logic                   trim_step, dcc_step;
  logic [4:0]             trim_held;
  logic [5:0]             dcc_held;

  logic                   ready;
  logic                   duty_due, bridge_due;
  logic                   trim_decide, dcc_decide;

  // Every pair waits QUIET wclk after DATA is entered and after a step, which the duty sensor needs
  // after a dcc step and after the clocks come back from park.
  assign ready = quiet == QUIET_LAST && !moved;
  assign duty_due = dcc_enable && duty_timer == DUTY_LAST;
  assign bridge_due = trim_enable && bridge_timer == BRIDGE_LAST;

  // the swapped decision is read as the strobe falls, as in training
  assign trim_decide = running && phase == SWAPPED && cmp_sel == BRIDGE;
  assign dcc_decide = running && phase == SWAPPED && cmp_sel == DUTY;

  atrem_step #(.WIDTH(5), .STEP_PAIRS(STEP_PAIRS), .TURN_PAIRS(TURN_PAIRS)) trim_stepper (
    .clk, .reset_n, .load(follow), .trained(trim_trained), .enable(trim_enable), .decide(trim_decide),
    .straight_down, .swapped_down(!cmp_q), .code(trim_held), .step(trim_step)
  );

  atrem_step #(.WIDTH(6), .STEP_PAIRS(STEP_PAIRS), .TURN_PAIRS(TURN_PAIRS)) dcc_stepper (
    .clk, .reset_n, .load(follow), .trained(dcc_trained), .enable(dcc_enable), .decide(dcc_decide),
    .straight_down, .swapped_down(!cmp_q), .code(dcc_held), .step(dcc_step)
  );

  // the loops own the codes until DATA
  assign trim = follow ? trim_trained : trim_held;
  assign dcc = follow ? dcc_trained : dcc_held;
  assign moved = trim_step || dcc_step;

  // comparator pairs, straight then swapped, with the strobes four wclk apart
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase <= REST;
      wait_count <= '0;
      duty_timer <= '0;
      bridge_timer <= '0;
      quiet <= '0;
      cmp_sel <= DUTY;
      cmp_swap <= 1'b0;
      cmp_strobe <= 1'b0;
      bridge_on <= 1'b0;
      straight_down <= 1'b0;
    end else if (!running) begin
      // the timers hold through idle, so short bursts of DATA still reach every pair
      phase <= REST;
      quiet <= '0;
      cmp_sel <= DUTY;
      cmp_swap <= 1'b0;
      cmp_strobe <= 1'b0;
      bridge_on <= 1'b0;
    end else begin
      if (duty_timer != DUTY_LAST) duty_timer <= duty_timer + 1'b1;
      if (bridge_timer != BRIDGE_LAST) bridge_timer <= bridge_timer + 1'b1;
      if (moved) quiet <= '0;
      else if (quiet != QUIET_LAST) quiet <= quiet + 1'b1;

      case (phase)
        REST:
          if (ready && bridge_due) begin
            cmp_sel <= BRIDGE;
            bridge_on <= 1'b1;
            bridge_timer <= '0;
            wait_count <= WAIT_BITS'(WARM - 1);
            phase <= ARM;
          end else if (ready && duty_due) begin
            // one wclk more than select needs, so a pair right after a pair keeps the strobes apart
            cmp_sel <= DUTY;
            duty_timer <= '0;
            wait_count <= WAIT_BITS'(1);
            phase <= ARM;
          end

        ARM:
          if (wait_count != 0) begin
            wait_count <= wait_count - 1'b1;
          end else begin
            cmp_strobe <= 1'b1;
            phase <= STRAIGHT;
          end

        STRAIGHT:
          if (cmp_strobe) begin
            cmp_strobe <= 1'b0;
            cmp_swap <= 1'b1;
            straight_down <= cmp_q;
            wait_count <= WAIT_BITS'(2);
          end else if (wait_count != 0) begin
            wait_count <= wait_count - 1'b1;
          end else begin
            cmp_strobe <= 1'b1;
            phase <= SWAPPED;
          end

        SWAPPED: begin
          cmp_strobe <= 1'b0;
          cmp_swap <= 1'b0;
          bridge_on <= 1'b0;
          phase <= REST;
        end
      endcase
    end

endmodule
