`timescale 1ns/1ps

// Scitrim controller. After reset and on each rising test it calibrates, with
// the sequencer stepping the search engine over the 19 cells and the store
// keeping each swap-summed word. Otherwise the select lines follow code with
// the correction word from the stored words, and while test is high the port
// shifts the words out of sdo on each rising sclk. The reset is released, and
// test and sclk are taken in, through two-flop synchronisers, so every flop
// runs on clk.
module scitrim_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [9:0]  code,
  input  logic        test,
  input  logic        sclk,
  input  logic        cmp,
  output logic        pd,
  output logic        swap,
  output logic        eq,
  output logic        cmp_clk,
  output logic [15:1] u_o,
  output logic [15:1] u_a,
  output logic [5:0]  l_o,
  output logic [5:2]  l_a,
  output logic [5:0]  l_b,
  output logic        dm_b,
  output logic [6:0]  c_o,
  output logic [6:0]  c_a,
  output logic [6:0]  c_b,
  output logic        sdo,
  output logic        busy
);

  // reset, test and sclk into clk
  logic reset_n;
  logic test_level;
  logic sclk_level;
  logic test_last;
  logic sclk_last;

  scitrim_sync reset_sync (.clk, .rst_n, .d(1'b1), .q(reset_n));
  scitrim_sync test_sync (.clk, .rst_n(reset_n), .d(test), .q(test_level));
  scitrim_sync sclk_sync (.clk, .rst_n(reset_n), .d(sclk), .q(sclk_level));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      test_last <= 1'b0;
      sclk_last <= 1'b0;
    end else begin
      test_last <= test_level;
      sclk_last <= sclk_level;
    end
  end

  // sequencer and search engine
  logic              start;
  logic              stop;
  logic              wake;
  logic              keep_awake;
  logic [4:0]        search_cell;
  logic              write;
  logic [6:0]        cdac_a;
  logic [6:0]        cdac_b;
  logic signed [8:0] d1;
  logic signed [8:0] d2;
  logic signed [8:0] w;
  logic              done;
  logic              searching;

  scitrim_sequencer sequencer (
    .clk, .rst_n(reset_n), .restart(test_level & ~test_last), .done,
    .start, .stop, .wake, .keep_awake, .search_cell, .write, .busy
  );

  scitrim_search engine (
    .clk, .rst_n(reset_n), .start, .stop, .wake, .keep_awake, .cmp,
    .pd, .swap, .eq, .cmp_clk, .cdac_a, .cdac_b, .d1, .d2, .w, .done, .busy(searching)
  );

  // words and serial port
  logic [19*9-1:0]  search_words;
  logic [19*16-1:0] words;

  scitrim_store store (
    .clk, .rst_n(reset_n), .write, .search_cell, .w_in(w), .enable(test_level & ~busy),
    .shift(sclk_level & ~sclk_last), .w(search_words), .words, .sdo
  );

  // select lines
  logic [6:0] correction;

  scitrim_lines lines (
    .clk, .rst_n(reset_n), .code, .words, .cal(busy), .search_cell, .cdac_a, .cdac_b,
    .correction, .u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b
  );

endmodule
