`timescale 1ns/1ps

// Select lines of the array. In normal operation code[9:6] turns on the first h
// of the 15 serving unary cells, 1 to 16 less the replaced one (u16 with none
// replaced), the L bits follow code[5:0] and the C-DAC takes the correction
// word, all from one output register so the lines switch together. The cell not
// serving stays on the dump. The correction is 64 plus the prefix sum of the
// code's serving cells and the words of its set L bits 2 to 5, rounded once.
// With cal set the lines come straight from the calibration controls, so a C-DAC
// trial reaches the array in the same cycle as the engine sets it; a search_cell
// past the last cell puts every cell on the dump.
module scitrim_lines (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [9:0]        code,
  input  logic [15*16-1:0]  prefix,
  input  logic [4*16-1:0]   l_words,
  input  logic [4:0]        replaced,
  input  logic              cal,
  input  logic [4:0]        search_cell,
  input  logic [6:0]        cdac_a,
  input  logic [6:0]        cdac_b,
  output logic [6:0]        correction,
  output logic [16:1]       u_o,
  output logic [16:1]       u_a,
  output logic [5:0]        l_o,
  output logic [5:2]        l_a,
  output logic [5:0]        l_b,
  output logic              dm_b,
  output logic [6:0]        c_o,
  output logic [6:0]        c_a,
  output logic [6:0]        c_b
);

  // holds 64 plus any five 16-bit operands
  localparam int WIDE = 19;

  // correction word
  logic signed [WIDE-1:0] total;
  logic signed [WIDE-1:0] rounded;
  logic [6:0]             next_correction;
  logic [16:1]            thermometer;
  logic [3:0]             height;
  logic [6:0]             clipped;
  logic [4:0]             skipped;

  assign height  = code[9:6];
  assign clipped = rounded[6:0];
  assign skipped = (replaced == 5'd0) ? 5'd16 : replaced;

  always_comb begin
    total = WIDE'(64 * 8);
    if (height != 4'd0)
      total = total + WIDE'($signed(prefix[16*(height - 4'd1) +: 16]));
    for (int k = 2; k <= 5; k++)
      if (code[k]) total = total + WIDE'($signed(l_words[16*(k-2) +: 16]));

    rounded = (total + WIDE'(4)) >>> 3;
    if (rounded < 0)
      next_correction = 7'd0;
    else if (rounded > 127)
      next_correction = 7'd127;
    else
      next_correction = clipped;

    // cells above the skipped one move up by one place
    for (int n = 1; n <= 16; n++)
      if (5'(n) < skipped)      thermometer[n] = (n <= int'(height));
      else if (5'(n) > skipped) thermometer[n] = (n <= int'(height) + 1);
      else                      thermometer[n] = 1'b0;
  end

  // normal operation
  logic [16:1] u_o_q;
  logic [5:0]  l_o_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      u_o_q      <= '0;
      l_o_q      <= '0;
      correction <= '0;
    end else begin
      u_o_q      <= thermometer;
      l_o_q      <= code[5:0];
      correction <= next_correction;
    end
  end

  // calibration
  logic [16:1] u_a_cal;
  logic [5:2]  l_a_cal;
  logic [5:0]  l_b_cal;
  logic        dm_b_cal;

  always_comb begin
    u_a_cal  = '0;
    l_a_cal  = '0;
    l_b_cal  = '0;
    dm_b_cal = 1'b0;
    if (search_cell < 5'd4) begin
      // L bit against the bits below it and the dummy
      l_a_cal[search_cell + 2] = 1'b1;
      for (int k = 0; k < 6; k++)
        l_b_cal[k] = (k < int'(search_cell) + 2);
      dm_b_cal = 1'b1;
    end else if (search_cell < 5'd20) begin
      // unary cell against the whole L-DAC and the dummy
      u_a_cal[search_cell - 3] = 1'b1;
      l_b_cal  = '1;
      dm_b_cal = 1'b1;
    end
  end

  assign u_o  = cal ? '0 : u_o_q;
  assign u_a  = cal ? u_a_cal : '0;
  assign l_o  = cal ? '0 : l_o_q;
  assign l_a  = cal ? l_a_cal : '0;
  assign l_b  = cal ? l_b_cal : '0;
  assign dm_b = cal & dm_b_cal;
  assign c_o  = cal ? '0 : correction;
  assign c_a  = cal ? cdac_a : '0;
  // a bit asked on both buses goes to busa alone, so no cell ever gets two lines
  assign c_b  = cal ? (cdac_b & ~cdac_a) : '0;

endmodule
