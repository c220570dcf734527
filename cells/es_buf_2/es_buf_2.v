// es_buf_2: Y = A (two inverting stages).
`timescale 1ns/1ps
module es_buf_2 (input A, output Y);
  assign Y = A;
endmodule
