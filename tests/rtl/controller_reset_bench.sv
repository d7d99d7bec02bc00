`timescale 1ns/1ps

// Reset test: unknown output bits of the controller after reset, with every input unknown in reset
module controller_reset_bench;

  int samples = 0;
  int unknown_outputs = 0;
  int comparator_seed = 7;

  logic clk = 1'b0;
  always #500 clk = ~clk;

  logic        rst_n;
  logic [9:0]  code;
  logic        test;
  logic        sclk;
  logic        cmp;
  logic        pd;
  logic        swap;
  logic        eq;
  logic        cmp_clk;
  logic [16:1] u_o;
  logic [16:1] u_a;
  logic [5:0]  l_o;
  logic [5:2]  l_a;
  logic [5:0]  l_b;
  logic        dm_b;
  logic [6:0]  c_o;
  logic [6:0]  c_a;
  logic [6:0]  c_b;
  logic        sdo;
  logic        busy;

  scitrim_controller dut (
    .clk, .rst_n, .code, .test, .sclk, .cmp,
    .pd, .swap, .eq, .cmp_clk, .u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b, .sdo, .busy
  );

  // comparator with random decisions, unknown until its latch has decided
  always @(posedge cmp_clk) begin
    cmp = 1'bx;
    cmp <= #100 $random(comparator_seed);
  end

  task automatic sample(input string name);
    logic [73:0] outputs;
    int          count;
    outputs = {pd, swap, eq, cmp_clk, u_o, u_a, l_o, l_a, l_b, dm_b, c_o, c_a, c_b, sdo, busy};
    count = 0;
    for (int i = 0; i < 74; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    if (count != 0) $display("%0d unknown outputs %s, at %0.1f us", count, name, $realtime / 1000.0);
    unknown_outputs += count;
    samples++;
  endtask

  int gaps [5] = '{1, 1, 1, 2, 5};

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #200;
  endtask

  // reset with every input unknown, then known inputs from the release
  task automatic reset_and_release(input string name);
    int total;
    rst_n = 1'b0;
    code = 'x;
    test = 1'bx;
    sclk = 1'bx;
    #1;
    sample({name, ", at reset"});
    cycles(2);
    sample({name, ", in reset"});
    code = 10'd512;
    test = 1'b0;
    sclk = 1'b0;
    rst_n = 1'b1;
    total = 0;
    for (int i = 0; i < 5; i++) begin
      cycles(gaps[i]);
      total += gaps[i];
      sample($sformatf("%s, %0d cycles after the release", name, total));
    end
  endtask

  initial begin
    cmp = 1'bx;

    // power-up with flops unknown
    #300;
    reset_and_release("power-up");

    // in the wake-up, in a search, between searches, at the end and in normal mode
    cycles(30);
    sample("in the wake-up");
    cycles(60);
    sample("in the first search");
    cycles(37);
    sample("in a later search");
    for (int count = 0; busy === 1'b1 && count < 1000; count++) begin
      cycles(1);
      if (count % 7 == 0) sample("in the calibration");
    end
    sample("after the calibration");
    code = 10'd1023;
    cycles(2);
    sample("in normal operation");

    // resets in the middle of a calibration, at the wake-up, in a search and in the sums
    reset_and_release("early in the calibration");
    cycles(3);
    reset_and_release("in the wake-up");
    cycles(150);
    reset_and_release("in a search");
    cycles(400);
    reset_and_release("late in a calibration");
    // the sums run from 784 to 860 cycles after a release
    cycles(815);
    sample("in the sums");
    reset_and_release("in the sums");

    // reset in test mode while the port shifts
    for (int count = 0; busy === 1'b1 && count < 1000; count++) cycles(1);
    test = 1'b1;
    cycles(870);
    sample("after a test calibration");
    repeat (12) begin
      sclk = 1'b1;
      cycles(3);
      sclk = 1'b0;
      cycles(3);
      sample("while shifting");
    end
    reset_and_release("while shifting");
    cycles(10);
    sample("after the last reset");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
