`timescale 1ns/1ps

// Power-up calibration bench around the whole controller, with test and sclk low and code 0
module calibrate_bench (
  input  logic [2:0]  clock_reset_compare,
  output logic [24:0] first_part,
  output logic [24:0] second_part,
  output logic [23:0] third_part
);

  logic        clk, rst_n, cmp;
  logic        pd, swap, eq, cmp_clk, sdo, busy;
  logic [16:1] u_o, u_a;
  logic [5:0]  l_o, l_b;
  logic [5:2]  l_a;
  logic        dm_b;
  logic [6:0]  c_o, c_a, c_b;
  logic [69:0] lines;
  logic        busy_last;

  assign {clk, rst_n, cmp} = clock_reset_compare;

  scitrim_controller controller (
    .clk, .rst_n, .code(10'd0), .test(1'b0), .sclk(1'b0), .cmp,
    .pd, .swap, .eq, .cmp_clk, .u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b, .sdo, .busy
  );

  line_pack pack (.u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b, .lines);

  assign {first_part, second_part, third_part} = {pd, swap, eq, cmp_clk, lines};

  // each word as the engine finishes it, and the end of the calibration with the status
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy_last <= 1'b0;
    end else begin
      busy_last <= busy;
      if (controller.done)
        $display("word %0d = %0d d1 = %0d d2 = %0d", controller.search_cell, controller.w,
                 controller.d1, controller.d2);
      if (busy_last && !busy)
        $display("calibration done status replaced = %0d fail = %0d", controller.replaced, controller.fail);
    end
  end

endmodule
