// es_ctlif_2: Z = A & CK (static CMOS AND: nand2 + inverter).
`timescale 1ns/1ps
module es_ctlif_2 (input A, input CK, output Z);
  assign Z = A & CK;
endmodule
