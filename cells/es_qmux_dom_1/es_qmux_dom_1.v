// es_qmux_dom_1: domino 2:1 AND-OR, Z = CK & (CI1&IN1 | CI2&IN2).
// Dynamic N-block cell with a keeper: X is the dynamic node, Z = !X through the output inverter.
// Precharge protocol:
//   precharge while CK = 0 (the data inputs may take their next values then; the foot is off).
//   Evaluate while CK = 1.
//   While precharging X is high and Z = 0.  Evaluate: the pull-down discharges X when the function is
//   true (Z rises); otherwise the keeper holds X high (Z stays 0) until the next precharge.
//   During evaluate the inputs may only rise (monotonic): an input that falls during evaluate leaves
//   Z depending on history, and the model prints "PROTOCOL VIOLATION".
`timescale 1ns/1ps
`include "es_protocol.vh"   // the precharge protocol and its check (iverilog -I cells)
module es_qmux_dom_1 (input CK, input CI1, input IN1, input CI2, input IN2, output Z);
  `ES_NBLOCK(es_qmux_dom_1, 4, 5, {CK, CI1, IN1, CI2, IN2}, ~CK, CK & ((CI1 & IN1) | (CI2 & IN2)))
endmodule
