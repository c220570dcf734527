// es_aog_d3l_1: D3L AND-OR, Z = (A|B) & G.
// Dynamic N-block cell with a keeper: X is the dynamic node, Z = !X through the output inverter.
// Precharge protocol:
//   precharge while G = 0 (G rests at 0; A, B take their next values then). Evaluate when G rises.
//   While precharging X is high and Z = 0.  Evaluate: the pull-down discharges X when the function is
//   true (Z rises); otherwise the keeper holds X high (Z stays 0) until the next precharge.
//   During evaluate the inputs may only rise (monotonic): an input that falls during evaluate leaves
//   Z depending on history, and the model prints "PROTOCOL VIOLATION".
`timescale 1ns/1ps
module es_aog_d3l_1 (input A, input B, input G, output Z);
  reg x = 1'bx;                       // the dynamic node X (held by the keeper)
  reg [2:0] last = 3'bx;
  wire [2:0] now = {A, B, G};
  always @(now) begin : step
    reg pre, pull;
    pre = ~G;        // precharge device(s) on
    pull = (A | B) & G;   // pull-down path on
`ifndef SYNTHESIS  // the protocol check is for simulation
    if (pre !== 1'b1 && |(last & ~now) === 1'b1)
      $display("PROTOCOL VIOLATION es_aog_d3l_1 at %0.3f ns: an input fell during evaluate ({A, B, G}: %b -> %b)",
               $realtime, last, now);
`endif
    last = now;
    if (pre === 1'b1) x = 1'b1;
    else if (pull === 1'b1) x = 1'b0;
    else if (pull !== 1'b0) x = 1'bx;
  end
  assign Z = ~x;
endmodule
