// es_hsinv_1: Z = !A (static high-skew inverter: strong P, weak N).
`timescale 1ns/1ps
module es_hsinv_1 (input A, output Z);
  assign Z = ~A;
endmodule
