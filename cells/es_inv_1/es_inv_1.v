// es_inv_1: Y = !A (static CMOS inverter).
`timescale 1ns/1ps
module es_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
