// es_mux2_1: Y = S ? A1 : A0 (static CMOS: S inverter, AOI22, output inverter).
`timescale 1ns/1ps
module es_mux2_1 (input A0, input A1, input S, output Y);
  assign Y = S ? A1 : A0;
endmodule
