`timescale 1ns/1ps

// Search bench around the engine: normal operation with pd high, then the 64-cycle
// wake-up and each listed cell's two swapped searches back to back, as the sequencer
// runs a calibration.
module search_bench #(
  parameter int IDLE = 2
) (
  input  logic [2:0]  clock_reset_compare,
  output logic [24:0] first_part,
  output logic [24:0] second_part,
  output logic [23:0] third_part
);

  localparam int CELLS = 3;

  // word order: 18 is unary cell 15, 3 is L bit 5, 0 is L bit 2
  function automatic logic [4:0] searched(input int index);
    case (index)
      0:       return 5'd18;
      1:       return 5'd3;
      default: return 5'd0;
    endcase
  endfunction

  logic              clk, rst_n, cmp;
  int                wait_count;
  int                index;
  logic              start;
  logic [4:0]        target;
  logic              busy, done;
  logic              pd, swap, eq, cmp_clk;
  logic [6:0]        cdac_a, cdac_b;
  logic signed [8:0] d1, d2, w;

  assign {clk, rst_n, cmp} = clock_reset_compare;
  assign target = searched(index);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count <= 0;
      index      <= 0;
      start      <= 1'b0;
    end else begin
      start <= 1'b0;
      if (done) begin
        $display("word %0d = %0d d1 = %0d d2 = %0d", target, w, d1, d2);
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
    .pd, .swap, .eq, .cmp_clk, .cdac_a, .cdac_b, .d1, .d2, .w, .done, .busy
  );

  logic [69:0] lines;

  bench_lines path (
    .clk, .rst_n, .code(10'd0), .words('0), .replaced(5'd0), .cal(busy), .search_cell(target), .cdac_a, .cdac_b, .lines
  );

  assign {first_part, second_part, third_part} = {pd, swap, eq, cmp_clk, lines};

endmodule
