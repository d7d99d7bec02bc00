`timescale 1ns/1ps

// Select lines in the analog top's port order, first line in the top bit
module line_pack (
  input  logic [16:1] u_o,
  input  logic [16:1] u_a,
  input  logic [5:0]  l_o,
  input  logic [5:2]  l_a,
  input  logic [5:0]  l_b,
  input  logic        dm_b,
  input  logic [6:0]  c_o,
  input  logic [6:0]  c_a,
  input  logic [6:0]  c_b,
  output logic [69:0] lines
);

  for (genvar n = 1; n <= 16; n++) begin : unary
    assign lines[71 - 2*n] = u_o[n];
    assign lines[70 - 2*n] = u_a[n];
  end

  assign lines[37:34] = {l_o[0], l_b[0], l_o[1], l_b[1]};

  for (genvar k = 2; k <= 5; k++) begin : lbits
    assign lines[39 - 3*k] = l_o[k];
    assign lines[38 - 3*k] = l_a[k];
    assign lines[37 - 3*k] = l_b[k];
  end

  assign lines[21] = dm_b;

  for (genvar k = 0; k <= 6; k++) begin : cbits
    assign lines[20 - 3*k] = c_o[k];
    assign lines[19 - 3*k] = c_a[k];
    assign lines[18 - 3*k] = c_b[k];
  end

endmodule
