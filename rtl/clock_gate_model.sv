`timescale 1ns/1ps

// Simulation model of the kit's clock gate, for Icarus and Verilator only. The
// flow and the synthesis tests leave this file out and take the cell from the
// Liberty.
module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  // GATE passes while CLK is low and holds while it is high
  logic enabled;

  always_latch
    if (!CLK) enabled = GATE;

  assign GCLK = CLK & enabled;

endmodule
