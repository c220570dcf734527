// es_qmux_d3lci_1: D3L 2:1 AND-OR, Z = CI1&IN1 | CI2&IN2 (no clock).
// Dynamic N-block cell with a keeper: X is the dynamic node, Z = !X through the output inverter.
// Precharge protocol:
//   precharge while CI1 = 0 and CI2 = 0 (CI1, CI2 rest at 0; IN1, IN2 take their next values then).
//   Evaluate as soon as CI1 or CI2 rises.
//   While precharging X is high and Z = 0.  Evaluate: the pull-down discharges X when the function is
//   true (Z rises); otherwise the keeper holds X high (Z stays 0) until the next precharge.
//   During evaluate the inputs may only rise (monotonic): an input that falls during evaluate leaves
//   Z depending on history, and the model prints "PROTOCOL VIOLATION".
`timescale 1ns/1ps
`include "es_protocol.vh"   // the precharge protocol and its check (iverilog -I cells)
module es_qmux_d3lci_1 (input CI1, input IN1, input CI2, input IN2, output Z);
  `ES_NBLOCK(es_qmux_d3lci_1, 3, 4, {CI1, IN1, CI2, IN2}, ~CI1 & ~CI2, (CI1 & IN1) | (CI2 & IN2))
endmodule
