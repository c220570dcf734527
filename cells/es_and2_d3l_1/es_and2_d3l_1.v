// es_and2_d3l_1: D3L AND2, Z = A & B.
// Dynamic N-block cell with a keeper: X is the dynamic node, Z = !X through the output inverter.
// Precharge protocol:
//   precharge while A = 0 (A rests at 0; B takes its next value then). Evaluate when A rises.
//   While precharging X is high and Z = 0.  Evaluate: the pull-down discharges X when the function is
//   true (Z rises); otherwise the keeper holds X high (Z stays 0) until the next precharge.
//   During evaluate the inputs may only rise (monotonic): an input that falls during evaluate leaves
//   Z depending on history, and the model prints "PROTOCOL VIOLATION".
`timescale 1ns/1ps
`include "es_protocol.vh"   // the precharge protocol and its check (iverilog -I cells)
module es_and2_d3l_1 (input A, input B, output Z);
  `ES_NBLOCK(es_and2_d3l_1, 1, 2, {A, B}, ~A, A & B)
endmodule
