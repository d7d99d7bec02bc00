`timescale 1ns/1ps

// The correction path with its lines packed in the analog top's port order. The
// bench gives the 20 stored words and the replaced cell; the path takes the
// L-bit words and the prefix sums of the serving cells' words, as the
// controller's sums unit leaves them.
module bench_lines (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [9:0]        code,
  input  logic [20*16-1:0]  words,
  input  logic [4:0]        replaced,
  input  logic              cal,
  input  logic [4:0]        search_cell,
  input  logic [6:0]        cdac_a,
  input  logic [6:0]        cdac_b,
  output logic [69:0]       lines
);

  logic [16:1] u_o, u_a;
  logic [5:0]  l_o, l_b;
  logic [5:2]  l_a;
  logic        dm_b;
  logic [6:0]  c_o, c_a, c_b, correction;
  logic [15*16-1:0] prefix;
  logic [15:0]      running;
  int               height;

  // serving cells in thermometer order, the replaced one (or u16) left out
  always_comb begin
    running = '0;
    height  = 0;
    for (int n = 1; n <= 16; n++)
      if (n != ((replaced == 5'd0) ? 16 : int'(replaced))) begin
        running                 = running + words[16*(n+3) +: 16];
        prefix[16*height +: 16] = running;
        height++;
      end
  end

  scitrim_lines lines_path (
    .clk, .rst_n, .code, .prefix, .l_words(words[4*16-1:0]), .replaced, .cal, .search_cell, .cdac_a,
    .cdac_b, .correction, .u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b
  );

  line_pack pack (.u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b, .lines);

endmodule
