// es_aog_dom_1: domino AND-OR, Z = CK & (A|B) & G.
// Dynamic N-block cell with a keeper: X is the dynamic node, Z = !X through the output inverter.
// Precharge protocol:
//   precharge while CK = 0 (A, B, G may take their next values then; the foot is off).
//   Evaluate while CK = 1.
//   While precharging X is high and Z = 0.  Evaluate: the pull-down discharges X when the function is
//   true (Z rises); otherwise the keeper holds X high (Z stays 0) until the next precharge.
//   During evaluate the inputs may only rise (monotonic): an input that falls during evaluate leaves
//   Z depending on history, and the model prints "PROTOCOL VIOLATION".
`timescale 1ns/1ps
`include "es_protocol.vh"   // the precharge protocol and its check (iverilog -I cells)
module es_aog_dom_1 (input CK, input A, input B, input G, output Z);
  `ES_NBLOCK(es_aog_dom_1, 3, 4, {CK, A, B, G}, ~CK, CK & (A | B) & G)
endmodule
