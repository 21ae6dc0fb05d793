module atrem_step #(
  parameter int WIDTH = 5,
  parameter int STEP_PAIRS = 16,
  parameter int TURN_PAIRS = 4096
) (
  input  logic             clk,
  input  logic             reset_n,
  input  logic             load,
  input  logic [WIDTH-1:0] trained,
  input  logic             enable,
  input  logic             decide,
  input  logic             straight_down,
  input  logic             swapped_down,
  output logic [WIDTH-1:0] code,
  output logic             step
);

  localparam logic [WIDTH-1:0] MID = {1'b1, {(WIDTH - 1){1'b0}}};
  localparam logic [WIDTH-1:0] TOP = '1;
  localparam int RUN_BITS = $clog2(TURN_PAIRS + 1);

  logic [RUN_BITS-1:0] run;
  logic                run_down;
  logic                last_down;
  logic                stepped;

  logic                agree;
  logic                down;
  logic                pinned;
  logic [RUN_BITS-1:0] length;
  logic [RUN_BITS-1:0] needed;

  assign agree = straight_down == swapped_down;
  assign down = straight_down;
  assign pinned = down ? code == '0 : code == TOP;
  assign length = run != 0 && down == run_down ? run + 1'b1 : RUN_BITS'(1);

  // A step back needs a far longer run. Without it a loop with no offset toggles between the two
  // codes either side of its trip, because one code alone only tells on which side the trip lies.
  assign needed = !stepped || down == last_down ? RUN_BITS'(STEP_PAIRS) : RUN_BITS'(TURN_PAIRS);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code <= MID;
      run <= '0;
      run_down <= 1'b0;
      last_down <= 1'b0;
      stepped <= 1'b0;
      step <= 1'b0;
    end else begin
      step <= 1'b0;

      if (load) begin
        code <= trained;
        run <= '0;
        stepped <= 1'b0;
      end else if (!enable) begin
        run <= '0;
      end else if (decide) begin
        // a pure offset splits the pair, and an end of the range is never passed
        if (!agree || pinned) begin
          run <= '0;
        end else if (length == needed) begin
          code <= down ? code - 1'b1 : code + 1'b1;
          step <= 1'b1;
          run <= '0;
          last_down <= down;
          stepped <= 1'b1;
        end else begin
          run <= length;
          run_down <= down;
        end
      end
    end

endmodule
