`timescale 1ns/1ps

module impel_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
endmodule

module impel_clock_mux (
  input  logic clk0,
  input  logic clk1,
  input  logic select,
  output logic clk
);
  assign clk = select ? clk1 : clk0;
endmodule
