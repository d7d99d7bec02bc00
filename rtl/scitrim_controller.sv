`timescale 1ns/1ps

// Scitrim controller. After reset and on each rising test it calibrates, with
// the sequencer stepping the search engine over the 20 cells, the store
// keeping each swap-summed word and its limit flag, and the sums unit then
// making the repair status, the L-bit words and the prefix sums of the serving
// unary words. Otherwise the select lines follow code over the serving cells
// with the correction word from those sums, and while test is high the port
// shifts the search words and the status out of sdo on each rising sclk. The reset is
// released, and test and sclk are taken in, through two-flop synchronisers.
// Every flop runs on clk, most of them behind a clock gate that a calibration
// or the port opens.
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
  output logic [16:1] u_o,
  output logic [16:1] u_a,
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

  // sequencer, search engine and sums unit
  logic              start;
  logic              stop;
  logic              wake;
  logic              keep_awake;
  logic [4:0]        search_cell;
  logic              write;
  logic              sums_start;
  logic              sums_done;
  logic [6:0]        cdac_a;
  logic [6:0]        cdac_b;
  logic signed [8:0] d1;
  logic signed [8:0] d2;
  logic signed [8:0] w;
  logic              at_limit;
  logic              done;
  logic              searching;
  logic              restart;
  logic              engine_clk;

  assign restart = test_level & ~test_last;

  scitrim_sequencer sequencer (
    .clk, .rst_n(reset_n), .restart, .done, .sums_done,
    .start, .stop, .wake, .keep_awake, .search_cell, .write, .sums_start, .busy
  );

  // The engine's clock runs only while a calibration does, and in reset, so that
  // a simulator without an initial reset edge still clears its registers.
  scitrim_clock_gate engine_gate (.clk, .enable(busy | restart | ~reset_n), .gated(engine_clk));

  scitrim_search engine (
    .clk(engine_clk), .rst_n(reset_n), .start, .stop, .wake, .keep_awake, .cmp,
    .pd, .swap, .eq, .cmp_clk, .cdac_a, .cdac_b, .d1, .d2, .w, .at_limit, .done,
    .busy(searching)
  );

  // search words, serial port and sums
  logic [20*9-1:0]  search_words;
  logic [19:0]      limits;
  logic [8:0]       selected;
  logic             selected_limit;
  logic [4:0]       sums_index;
  logic [4:0]       replaced;
  logic             fail;
  logic [4*16-1:0]  l_words;
  logic [15*16-1:0] prefix;

  scitrim_store store (
    .clk, .rst_n(reset_n), .write, .search_cell, .w_in(w), .limit_in(at_limit), .calibrating(busy),
    .sums_index, .replaced, .fail, .enable(test_level & ~busy), .shift(sclk_level & ~sclk_last),
    .w(search_words), .at_limit(limits), .selected, .selected_limit, .sdo
  );

  scitrim_sums sums (
    .clk, .rst_n(reset_n), .start(sums_start), .stop, .word(selected), .limit(selected_limit),
    .word_index(sums_index), .replaced, .fail, .l_words, .prefix, .done(sums_done)
  );

  // select lines
  logic [6:0] correction;

  scitrim_lines lines (
    .clk, .rst_n(reset_n), .code, .prefix, .l_words, .replaced, .cal(busy), .search_cell, .cdac_a, .cdac_b,
    .correction, .u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b
  );

endmodule
