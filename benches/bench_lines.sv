`timescale 1ns/1ps

// The correction path with its lines packed in the analog top's port order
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

  scitrim_lines lines_path (
    .clk, .rst_n, .code, .words, .cal, .search_cell, .cdac_a, .cdac_b,
    .correction, .u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b
  );

  line_pack pack (.u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b, .lines);

endmodule
