// es_nor2_1: Y = !(A | B) (static CMOS NOR).
`timescale 1ns/1ps
module es_nor2_1 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule
