// es_or3_d3l_1: D3L OR3, Z = A | B | C (a throwaway family of tests/test_newfamily.py).
// Dynamic N-block cell with a keeper: precharge while A = B = C = 0; evaluate as soon as one rises.
`timescale 1ns/1ps
`include "es_protocol.vh"
module es_or3_d3l_1 (input A, input B, input C, output Z);
  `ES_NBLOCK(es_or3_d3l_1, 2, 3, {A, B, C}, ~A & ~B & ~C, A | B | C)
endmodule
