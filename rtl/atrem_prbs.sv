module atrem_prbs #(
  parameter logic [1:0] MODE_RESET = 2'd0
) (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [1:0]  mode,
  input  logic        advance,
  input  logic        inject,
  input  logic        clear,
  input  logic [31:0] word,
  output logic [31:0] generated,
  output logic [15:0] errors,
  output logic        lock
);

  // history[30] is the latest bit, and bit 0 of the next word follows it
  function automatic logic [31:0] next_word(input logic [1:0] select, input logic [30:0] history);
    logic [62:0] stream7, stream15, stream31;
    stream7 = {32'd0, history};
    stream15 = {32'd0, history};
    stream31 = {32'd0, history};
    for (int j = 31; j < 63; j++) begin
      stream7[j] = stream7[j - 6] ^ stream7[j - 7];
      stream15[j] = stream15[j - 14] ^ stream15[j - 15];
      stream31[j] = stream31[j - 28] ^ stream31[j - 31];
    end
    case (select)
      2'd1: return stream7[62:31];
      2'd2: return stream15[62:31];
      default: return stream31[62:31];
    endcase
  endfunction

  // ones in each byte, four counts of 0 to 8
  function automatic logic [15:0] byte_ones(input logic [31:0] bits);
    logic [15:0] counts;
    counts = '0;
    for (int i = 0; i < 32; i++) counts[4 * (i / 8) +: 4] = counts[4 * (i / 8) +: 4] + 4'(bits[i]);
    return counts;
  endfunction

  function automatic logic [5:0] sum_bytes(input logic [15:0] counts);
    logic [5:0] total;
    total = '0;
    for (int i = 0; i < 4; i++) total = total + 6'(counts[4 * i +: 4]);
    return total;
  endfunction

  logic [1:0]  seen_mode;
  logic [30:0] tx_history;
  logic [30:0] rx_history;
  logic        seeded;
  logic [31:0] produced;
  logic [31:0] expected;
  logic [15:0] wrong_bytes;
  logic [5:0]  wrong;
  logic [16:0] total;

  assign produced = next_word(mode, tx_history);
  assign generated = {produced[31:1], produced[0] ^ inject};
  // The checker takes its polynomial from seen_mode on its own clock, not from the register block, whose
  // clock tree arrives about 0.3 ns later at the slow corner. expected is read only while mode == seen_mode.
  assign expected = next_word(seen_mode, rx_history);
  assign total = {1'b0, errors} + 17'(wrong);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      seen_mode <= MODE_RESET;
      tx_history <= '1;
      rx_history <= '1;
      seeded <= 1'b0;
      lock <= 1'b0;
      wrong_bytes <= '0;
      wrong <= '0;
      errors <= '0;
    end else begin
      // reseed on a mode change, because the new polynomial can find an all-zero window
      if (mode != seen_mode) begin
        seen_mode <= mode;
        tx_history <= '1;
        seeded <= 1'b0;
        lock <= 1'b0;
      end else if (mode != 2'd0) begin
        if (advance) tx_history <= produced[31:1];

        // The checker seeds from one word and locks on the next one that matches. A zero word is refused
        // because the all-zero state repeats itself, and no PRBS7, 15 or 31 word is all zero.
        if (!seeded) begin
          seeded <= 1'b1;
          rx_history <= word[31:1];
        end else if (!lock) begin
          lock <= expected == word && word != '0;
          rx_history <= word[31:1];
        end else begin
          rx_history <= expected[31:1];
        end
      end

      // a word's wrong bits are counted by byte, summed on the next wclk and added on the one after,
      // so no path from the word input runs through the whole count
      wrong_bytes <= lock && mode == seen_mode ? byte_ones(expected ^ word) : '0;
      wrong <= sum_bytes(wrong_bytes);
      errors <= clear ? '0 : total[16] ? '1 : total[15:0];
    end

endmodule
