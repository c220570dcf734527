// es_or2_1: Y = A | B (static CMOS: nor2 + inverter).
`timescale 1ns/1ps
module es_or2_1 (input A, input B, output Y);
  assign Y = A | B;
endmodule
