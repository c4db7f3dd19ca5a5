`timescale 1ns/1ps

// the library's integrated clock gate in place of the simulation model
module impel_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);
  sky130_fd_sc_hd__dlclkp_1 cell (
    .CLK(clk), .GATE(enable), .GCLK(gated_clk)
  );
endmodule

// one library cell, so that synthesis keeps the clock select apart from the logic
module impel_clock_mux (
  input  logic clk0,
  input  logic clk1,
  input  logic select,
  output logic clk
);
  sky130_fd_sc_hd__mux2_1 cell (
    .A0(clk0), .A1(clk1), .S(select), .X(clk)
  );
endmodule
