// es_inv_2: Y = !A (static CMOS inverter).
`timescale 1ns/1ps
module es_inv_2 (input A, output Y);
  assign Y = ~A;
endmodule
