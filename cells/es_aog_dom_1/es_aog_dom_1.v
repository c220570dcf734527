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
module es_aog_dom_1 (input CK, input A, input B, input G, output Z);
  reg x = 1'bx;                       // the dynamic node X (held by the keeper)
  reg [3:0] last = 4'bx;
  wire [3:0] now = {CK, A, B, G};
  always @(now) begin : step
    reg pre, pull;
    pre = ~CK;        // precharge device(s) on
    pull = CK & (A | B) & G;   // pull-down path on
`ifndef SYNTHESIS  // the protocol check is for simulation
    if (pre !== 1'b1 && |(last & ~now) === 1'b1)
      $display("PROTOCOL VIOLATION es_aog_dom_1 at %0.3f ns: an input fell during evaluate ({CK, A, B, G}: %b -> %b)",
               $realtime, last, now);
`endif
    last = now;
    if (pre === 1'b1) x = 1'b1;
    else if (pull === 1'b1) x = 1'b0;
    else if (pull !== 1'b0) x = 1'bx;
  end
  assign Z = ~x;
endmodule
