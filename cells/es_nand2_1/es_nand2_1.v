// es_nand2_1: Y = !(A & B) (static CMOS NAND).
`timescale 1ns/1ps
module es_nand2_1 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule
