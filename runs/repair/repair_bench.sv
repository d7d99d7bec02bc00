`timescale 1ns/1ps

// Repair searches around the engine: the 64-cycle wake-up, then the two swapped
// searches of the shorted cell and of the spare back to back, as the sequencer
// runs them in a calibration. benches/repair.py checks the word indices.
module repair_bench #(
  parameter int IDLE = 2
) (
  input  logic [2:0]  clock_reset_compare,
  output logic [24:0] first_part,
  output logic [24:0] second_part,
  output logic [23:0] third_part
);

  // word order: 7 is unary cell 4, the shorted one, and 19 is the spare u16
  localparam int SEARCHED [2] = '{7, 19};
  localparam int CELLS = 2;

  logic              clk, rst_n, cmp;
  int                wait_count;
  int                index;
  logic              start;
  logic [4:0]        target;
  logic              busy, done, at_limit;
  logic              pd, swap, eq, cmp_clk;
  logic [6:0]        cdac_a, cdac_b;
  logic signed [8:0] d1, d2, w;

  assign {clk, rst_n, cmp} = clock_reset_compare;
  assign target = 5'(SEARCHED[index < CELLS ? index : CELLS - 1]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count <= 0;
      index      <= 0;
      start      <= 1'b0;
    end else begin
      start <= 1'b0;
      if (done) begin
        $display("word %0d = %0d d1 = %0d d2 = %0d", target, w, d1, d2);
        $display("limit %0d = %0d", target, at_limit);
        index      <= index + 1;
        wait_count <= 0;
      end else if (!busy && !start && index < CELLS) begin
        if (wait_count == IDLE - 1) start <= 1'b1;
        else wait_count <= wait_count + 1;
      end
    end
  end

  scitrim_search engine (
    .clk, .rst_n, .start, .stop(1'b0), .wake(index == 0), .keep_awake(index < CELLS - 1), .cmp,
    .pd, .swap, .eq, .cmp_clk, .cdac_a, .cdac_b, .d1, .d2, .w, .at_limit, .done, .busy
  );

  logic [69:0] lines;

  bench_lines path (
    .clk, .rst_n, .code(10'd0), .words('0), .replaced(5'd0), .cal(busy), .search_cell(target), .cdac_a, .cdac_b,
    .lines
  );

  assign {first_part, second_part, third_part} = {pd, swap, eq, cmp_clk, lines};

endmodule
