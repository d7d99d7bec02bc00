`timescale 1ns/1ps

// Store of the 19 swap-summed search words, the stored words made from them and
// the serial port that reads the search words. The stored words are registered
// one cycle after the search words, which splits the word arithmetic from the
// correction path. While enable is high each shift moves sdo to the next bit,
// word 0 first and each word MSB first, and after the last bit of word 18 it
// comes back to the first. With enable low the port waits at the first bit.
module scitrim_store (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              write,
  input  logic [4:0]        search_cell,
  input  logic [8:0]        w_in,
  input  logic              enable,
  input  logic              shift,
  output logic [19*9-1:0]   w,
  output logic [19*16-1:0]  words,
  output logic              sdo
);

  localparam logic [4:0] LAST_WORD = 5'd18;

  logic [19*9-1:0] word;
  logic [4:0]       index;
  logic [3:0]       position;

  logic [19*16-1:0] next_words;

  assign w = word;

  scitrim_words arithmetic (.w(word), .words(next_words));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word     <= '0;
      words    <= '0;
      index    <= '0;
      position <= 4'd8;
      sdo      <= 1'b0;
    end else begin
      if (write && search_cell <= LAST_WORD) word[9*search_cell +: 9] <= w_in;
      words <= next_words;

      // serial port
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
      sdo <= enable & word[9*index + position];
    end
  end

endmodule
