`timescale 1ns/1ps

// The correction path with its lines packed in the analog top's port order. The
// bench gives the 19 stored words; the path takes the L-bit words and the
// prefix sums of the unary words, as the controller's sums unit leaves them.
module bench_lines (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [9:0]        code,
  input  logic [19*16-1:0]  words,
  input  logic              cal,
  input  logic [4:0]        search_cell,
  input  logic [6:0]        cdac_a,
  input  logic [6:0]        cdac_b,
  output logic [67:0]       lines
);

  logic [15:1] u_o, u_a;
  logic [5:0]  l_o, l_b;
  logic [5:2]  l_a;
  logic        dm_b;
  logic [6:0]  c_o, c_a, c_b, correction;
  logic [15*16-1:0] prefix;
  logic [15:0]      running;

  always_comb begin
    running = '0;
    for (int n = 0; n < 15; n++) begin
      running            = running + words[16*(n+4) +: 16];
      prefix[16*n +: 16] = running;
    end
  end

  scitrim_lines lines_path (
    .clk, .rst_n, .code, .prefix, .l_words(words[4*16-1:0]), .cal, .search_cell, .cdac_a, .cdac_b,
    .correction, .u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b
  );

  line_pack pack (.u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b, .lines);

endmodule
