module tinv (input A, output Y);
  assign Y = ~A;
endmodule
module tbuf_wrong (input A, output Y);
  assign Y = A;
endmodule
module tnand2 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule
