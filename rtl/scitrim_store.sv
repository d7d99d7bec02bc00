`timescale 1ns/1ps

// Store of the 19 swap-summed search words and the serial port that reads
// them. Each word has its own clock gate, on only in the cycle that writes it.
// One word multiplexer serves the sums unit while a calibration runs and the
// port otherwise. While enable is high each shift moves sdo to the next bit,
// word 0 first and each word MSB first, and after the last bit of word 18 it
// comes back to the first. With enable low the port waits at the first bit.
module scitrim_store (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              write,
  input  logic [4:0]        search_cell,
  input  logic [8:0]        w_in,
  input  logic              calibrating,
  input  logic [4:0]        sums_index,
  input  logic              enable,
  input  logic              shift,
  output logic [19*9-1:0]   w,
  output logic [8:0]        selected,
  output logic              sdo
);

  localparam logic [4:0] LAST_WORD = 5'd18;

  logic [4:0] index;
  logic [3:0] position;
  logic [4:0] read_index;

  // search words
  for (genvar i = 0; i < 19; i++) begin : words
    logic       gated;
    logic [8:0] value;
    scitrim_clock_gate gate (.clk, .enable(write & (search_cell == 5'(i))), .gated);
    always_ff @(posedge gated or negedge rst_n)
      if (!rst_n) value <= '0;
      else        value <= w_in;
    assign w[9*i +: 9] = value;
  end

  assign read_index = calibrating ? sums_index : index;

  always_comb begin
    selected = '0;
    for (int i = 0; i < 19; i++)
      if (read_index == 5'(i)) selected = w[9*i +: 9];
  end

  // serial port, clocked in reset, while test is high and until it is back at the first bit
  logic port_clk;
  logic port_moving;

  assign port_moving = enable | (index != '0) | (position != 4'd8) | sdo | ~rst_n;

  scitrim_clock_gate port_gate (.clk, .enable(port_moving), .gated(port_clk));

  always_ff @(posedge port_clk or negedge rst_n) begin
    if (!rst_n) begin
      index    <= '0;
      position <= 4'd8;
      sdo      <= 1'b0;
    end else begin
      if (!enable) begin
        index    <= '0;
        position <= 4'd8;
      end else if (shift) begin
        if (position == 4'd0) begin
          position <= 4'd8;
          index    <= (index == LAST_WORD) ? '0 : index + 1'b1;
        end else begin
          position <= position - 1'b1;
        end
      end
      sdo <= enable & selected[position];
    end
  end

endmodule
