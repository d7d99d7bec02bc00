`timescale 1ns/1ps

// Convert bench around the correction path: the stored words come from words.hex
// and the code steps through the visited codes, HOLD cycles each, over the
// serving cells of REPLACED. The step index leaves with the lines so the bench can
// tell when each code was applied.
module convert_bench #(
  parameter int HOLD = 10,
  parameter int REPLACED = 0
) (
  input  logic [1:0]  clock_reset,
  output logic [24:0] first_part,
  output logic [24:0] second_part,
  output logic [23:0] third_part
);

  localparam int STEPS = 10;

  function automatic logic [9:0] visited(input int step);
    case (step)
      0, 8:    return 10'd0;
      1:       return 10'd1;
      2:       return 10'd63;
      3:       return 10'd64;
      4:       return 10'd511;
      5:       return 10'd512;
      6:       return 10'd1022;
      default: return 10'd1023;
    endcase
  endfunction

  logic             clk, rst_n;
  logic [15:0]      store [20];
  logic [20*16-1:0] words;
  logic [9:0]       code;
  logic [3:0]       step;
  int               cycle;

  assign {clk, rst_n} = clock_reset;

  initial $readmemh("words.hex", store);

  always_comb
    for (int i = 0; i < 20; i++) words[16*i +: 16] = store[i];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= 0;
      step  <= 0;
    end else if (cycle == HOLD - 1) begin
      cycle <= 0;
      if (int'(step) < STEPS - 1) step <= step + 1'b1;
    end else begin
      cycle <= cycle + 1;
    end
  end

  assign code = visited(int'(step));

  logic [69:0] lines;
  logic [3:0]  applied;

  bench_lines path (
    .clk, .rst_n, .code, .words, .replaced(5'(REPLACED)), .cal(1'b0), .search_cell(5'd31), .cdac_a(7'd0), .cdac_b(7'd0), .lines
  );

  // the lines lag the code by the correction path's output register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) applied <= '0;
    else        applied <= step;

  assign {first_part, second_part, third_part} = {applied, lines};

endmodule
