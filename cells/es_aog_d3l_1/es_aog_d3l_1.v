// es_aog_d3l_1: D3L AND-OR, Z = (A|B) & G.
// Dynamic N-block cell with a keeper: X is the dynamic node, Z = !X through the output inverter.
// Precharge protocol:
//   precharge while G = 0 (G rests at 0; A, B take their next values then). Evaluate when G rises.
//   While precharging X is high and Z = 0.  Evaluate: the pull-down discharges X when the function is
//   true (Z rises); otherwise the keeper holds X high (Z stays 0) until the next precharge.
//   During evaluate the inputs may only rise (monotonic): an input that falls during evaluate leaves
//   Z depending on history, and the model prints "PROTOCOL VIOLATION".
`timescale 1ns/1ps
`include "es_protocol.vh"   // the precharge protocol and its check (iverilog -I cells)
module es_aog_d3l_1 (input A, input B, input G, output Z);
  `ES_NBLOCK(es_aog_d3l_1, 2, 3, {A, B, G}, ~G, (A | B) & G)
endmodule
