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
module es_qmux_d3lci_1 (input CI1, input IN1, input CI2, input IN2, output Z);
  reg x = 1'bx;                       // the dynamic node X (held by the keeper)
  reg [3:0] last = 4'bx;
  wire [3:0] now = {CI1, IN1, CI2, IN2};
  always @(now) begin : step
    reg pre, pull;
    pre = ~CI1 & ~CI2;        // precharge device(s) on
    pull = (CI1 & IN1) | (CI2 & IN2);   // pull-down path on
`ifndef SYNTHESIS  // the protocol check is for simulation
    if (pre !== 1'b1 && |(last & ~now) === 1'b1)
      $display("PROTOCOL VIOLATION es_qmux_d3lci_1 at %0.3f ns: an input fell during evaluate ({CI1, IN1, CI2, IN2}: %b -> %b)",
               $realtime, last, now);
`endif
    last = now;
    if (pre === 1'b1) x = 1'b1;
    else if (pull === 1'b1) x = 1'b0;
    else if (pull !== 1'b0) x = 1'bx;
  end
  assign Z = ~x;
endmodule
