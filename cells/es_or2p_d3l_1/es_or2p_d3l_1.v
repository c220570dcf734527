// es_or2p_d3l_1: D3L P-block OR2, Z = A | B, for inputs that rest at 1.
// Dynamic P-block cell: Y is the dynamic node, pulled up by the series pfets P(A), P(B) and
// pre-discharged by an nfet gated by A; a weak long nfet keeper gated by Z holds Y low; Z = !Y.
// Precharge protocol (inverted: "pre-discharge"):
//   A and B rest at 1.  While A = 1, Y is discharged and Z = 1.
//   Evaluate while A = 0: when A and B are both 0 the pull-up charges Y and Z falls; otherwise the
//   keeper holds Y low (Z stays 1) until A returns to 1.
//   During evaluate the inputs may only fall (monotonic): an input that rises while A stays 0 leaves
//   Z depending on history, and the model prints "PROTOCOL VIOLATION".
`timescale 1ns/1ps
`include "es_protocol.vh"   // the precharge protocol and its check (iverilog -I cells)
module es_or2p_d3l_1 (input A, input B, output Z);
  reg y = 1'bx;                       // the dynamic node Y (held low by the keeper)
  reg [1:0] last = 2'bx;
  wire [1:0] now = {A, B};
  always @(now) begin : step
    reg pre, pull;
    pre = A;                       // pre-discharge nfet on
    pull = ~A & ~B;                // pull-up path on
    `ES_PROTOCOL_CHECK(es_or2p_d3l_1, {A, B}, ~last & now, rose)
    last = now;
    if (pre === 1'b1) y = 1'b0;
    else if (pull === 1'b1) y = 1'b1;
    else if (pull !== 1'b0) y = 1'bx;
  end
  assign Z = ~y;
endmodule
