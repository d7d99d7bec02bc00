`timescale 1ns/1ps

// Clock of one register group, running only while enable is high. Synthesis
// keeps the kit's integrated clock gate; rtl/clock_gate_model.sv stands in for
// it in simulation.
module scitrim_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated));

endmodule
