`timescale 1ns/1ps

// Raises one input bit at a time and prints which line it reaches
module line_pack_bench;
  logic [16:1] u_o, u_a;
  logic [5:0]  l_o, l_b;
  logic [5:2]  l_a;
  logic        dm_b;
  logic [6:0]  c_o, c_a, c_b;
  logic [69:0] lines;

  line_pack pack (.u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b, .lines);

  task automatic show(input string name);
    #1 $display("%s %b", name, lines);
    {u_o, u_a, l_o, l_b, l_a, dm_b, c_o, c_a, c_b} = '0;
  endtask

  initial begin
    {u_o, u_a, l_o, l_b, l_a, dm_b, c_o, c_a, c_b} = '0;
    for (int n = 1; n <= 16; n++) begin
      u_o[n] = 1; show($sformatf("u%0d_o", n));
      u_a[n] = 1; show($sformatf("u%0d_a", n));
    end
    for (int k = 0; k <= 5; k++) begin
      l_o[k] = 1; show($sformatf("l%0d_o", k));
      l_b[k] = 1; show($sformatf("l%0d_b", k));
      if (k >= 2) begin
        l_a[k] = 1; show($sformatf("l%0d_a", k));
      end
    end
    dm_b = 1; show("dm_b");
    for (int k = 0; k <= 6; k++) begin
      c_o[k] = 1; show($sformatf("c%0d_o", k));
      c_a[k] = 1; show($sformatf("c%0d_a", k));
      c_b[k] = 1; show($sformatf("c%0d_b", k));
    end
    $finish;
  end
endmodule
