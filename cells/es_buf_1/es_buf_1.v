// es_buf_1: Y = A (two inverting stages).
`timescale 1ns/1ps
module es_buf_1 (input A, output Y);
  assign Y = A;
endmodule
