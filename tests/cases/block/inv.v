// Functional model of the synthesiser's inverter case (tests/cases/synth/inv.spice), the
// double-height stand-in the proof block places until the library cells are clean.
`timescale 1ns/1ps
module inv (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
