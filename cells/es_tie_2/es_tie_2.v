// es_tie_2: constant outputs HI = 1 and LO = 0.
`timescale 1ns/1ps
module es_tie_2 (output HI, output LO);
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
