`timescale 1ns/1ps

// Stored words from the 19 swap-summed search words. Words are in eighths of a
// C-DAC unit, index 0..3 for L bits 2..5 and 4..18 for unary cells 1..15. The
// L-bit corrections chain up from bit 2, each unary correction adds their sum,
// and the rounded mean of the unary corrections is taken out of every word
// (scaled by 2^k/64 for L bit k), so it becomes a gain change.
module scitrim_words (
  input  logic [19*9-1:0]  w,
  output logic [19*16-1:0] words
);

  localparam int WIDE = 20;

  // w / 2 in eighths
  logic signed [WIDE-1:0] half [0:18];
  for (genvar i = 0; i < 19; i++) begin : halves
    assign half[i] = {{(WIDE-11){w[9*i+8]}}, w[9*i +: 9], 2'b00};
  end

  // Rounds value / 2^shift to an integer, halves toward +inf.
  function automatic logic signed [WIDE-1:0] round_shift(input logic signed [WIDE-1:0] value,
                                                         input int shift);
    logic signed [WIDE-1:0] biased;
    biased = value + (WIDE'(1) <<< (shift - 1));
    return biased >>> shift;
  endfunction

  logic signed [WIDE-1:0] l_word [2:5];
  logic signed [WIDE-1:0] l_total;
  logic signed [WIDE-1:0] u_word [1:15];
  logic signed [WIDE-1:0] u_total;
  logic signed [WIDE-1:0] mean;

  always_comb begin
    // L bits against the corrected bits below them
    l_total = '0;
    for (int k = 2; k <= 5; k++) begin
      l_word[k] = half[k-2] + l_total;
      l_total   = l_total + l_word[k];
    end

    // unary cells against the corrected L-DAC
    u_total = '0;
    for (int n = 1; n <= 15; n++) begin
      u_word[n] = half[n+3] + l_total;
      u_total   = u_total + u_word[n];
    end

    mean = round_shift(u_total, 4);

    for (int k = 2; k <= 5; k++)
      words[16*(k-2) +: 16] = 16'(l_word[k] - round_shift(u_total, 10 - k));
    for (int n = 1; n <= 15; n++)
      words[16*(n+3) +: 16] = 16'(u_word[n] - mean);
  end

endmodule
