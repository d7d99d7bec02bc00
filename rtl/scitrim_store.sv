`timescale 1ns/1ps

// Store of the 20 swap-summed search words, each with the flag that one of its
// searches ended at the C-DAC's limit, and the serial port that reads them. Each
// word has its own clock gate, on only in the cycle that writes it. One word
// multiplexer serves the sums unit while a calibration runs and the port
// otherwise. While enable is high each shift moves sdo to the next bit of the
// frame: words 0 to 19, each MSB first, then the status, the replaced cell's
// index MSB first and the fail bit. After the last bit it comes back to the
// first. With enable low the port waits at the first bit.
module scitrim_store (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              write,
  input  logic [4:0]        search_cell,
  input  logic [8:0]        w_in,
  input  logic              limit_in,
  input  logic              calibrating,
  input  logic [4:0]        sums_index,
  input  logic [4:0]        replaced,
  input  logic              fail,
  input  logic              enable,
  input  logic              shift,
  output logic [20*9-1:0]   w,
  output logic [19:0]       at_limit,
  output logic [8:0]        selected,
  output logic              selected_limit,
  output logic              sdo
);

  localparam logic [4:0] STATUS = 5'd20;

  logic [4:0] index;
  logic [3:0] position;
  logic [4:0] read_index;
  logic [8:0] frame_word;

  // search words and their limit flags
  for (genvar i = 0; i < 20; i++) begin : words
    logic       gated;
    logic [8:0] value;
    logic       limit;
    scitrim_clock_gate gate (.clk, .enable(write & (search_cell == 5'(i))), .gated);
    always_ff @(posedge gated or negedge rst_n)
      if (!rst_n) begin
        value <= '0;
        limit <= 1'b0;
      end else begin
        value <= w_in;
        limit <= limit_in;
      end
    assign w[9*i +: 9] = value;
    assign at_limit[i] = limit;
  end

  assign read_index = calibrating ? sums_index : index;

  always_comb begin
    selected       = '0;
    selected_limit = 1'b0;
    for (int i = 0; i < 20; i++)
      if (read_index == 5'(i)) begin
        selected       = w[9*i +: 9];
        selected_limit = at_limit[i];
      end
  end

  // the status is the frame's last word, six bits long
  assign frame_word = (index == STATUS) ? {3'b000, replaced, fail} : selected;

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
          position <= (index == STATUS - 1'b1) ? 4'd5 : 4'd8;
          index    <= (index == STATUS) ? '0 : index + 1'b1;
        end else begin
          position <= position - 1'b1;
        end
      end
      sdo <= enable & frame_word[position];
    end
  end

endmodule
