// Testbench for views/etchsizer.v (tests/test_verilog.py): drives es_inv_1 and es_ctlif_1 and prints
// every output change after t = 5 ns as "EV <pin> <value> <time in ns>".  The expected times
// (input edge + the Liberty's delay at the stated table point) are computed by the test from the
// Liberty itself, not written here.
`timescale 1ns/1ps
module tb;
  reg a_inv = 1'b0, a = 1'b1, ck = 1'b0;
  wire y, z;
  es_inv_1   u_inv   (.A(a_inv), .Y(y));
  es_ctlif_1 u_ctlif (.A(a), .CK(ck), .Z(z));
  always @(y) if ($realtime > 5.0) $display("EV Y %b %0.4f", y, $realtime);
  always @(z) if ($realtime > 5.0) $display("EV Z %b %0.4f", z, $realtime);
  initial begin
    #10 a_inv = 1'b1;   // t=10: A rises, Y falls (A -> Y cell_fall)
    #10 a_inv = 1'b0;   // t=20: Y rises (A -> Y cell_rise)
    #10 ck = 1'b1;      // t=30: Z rises through CK (CK -> Z cell_rise)
    #10 ck = 1'b0;      // t=40: Z falls through CK (CK -> Z cell_fall)
    #5  ck = 1'b1;      // t=45: Z rises through CK
    #5  a = 1'b0;       // t=50: Z falls through A (A -> Z cell_fall)
    #10 a = 1'b1;       // t=60: Z rises through A (A -> Z cell_rise)
    #10 $finish;
  end
endmodule
