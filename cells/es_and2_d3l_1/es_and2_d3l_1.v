// es_and2_d3l_1: D3L AND2, Z = A & B.
// Dynamic N-block cell with a keeper: X is the dynamic node, Z = !X through the output inverter.
// Precharge protocol:
//   precharge while A = 0 (A rests at 0; B takes its next value then). Evaluate when A rises.
//   While precharging X is high and Z = 0.  Evaluate: the pull-down discharges X when the function is
//   true (Z rises); otherwise the keeper holds X high (Z stays 0) until the next precharge.
//   During evaluate the inputs may only rise (monotonic): an input that falls during evaluate leaves
//   Z depending on history, and the model prints "PROTOCOL VIOLATION".
`timescale 1ns/1ps
module es_and2_d3l_1 (input A, input B, output Z);
  reg x = 1'bx;                       // the dynamic node X (held by the keeper)
  reg [1:0] last = 2'bx;
  wire [1:0] now = {A, B};
  always @(now) begin : step
    reg pre, pull;
    pre = ~A;        // precharge device(s) on
    pull = A & B;   // pull-down path on
`ifndef SYNTHESIS  // the protocol check is for simulation
    if (pre !== 1'b1 && |(last & ~now) === 1'b1)
      $display("PROTOCOL VIOLATION es_and2_d3l_1 at %0.3f ns: an input fell during evaluate ({A, B}: %b -> %b)",
               $realtime, last, now);
`endif
    last = now;
    if (pre === 1'b1) x = 1'b1;
    else if (pull === 1'b1) x = 1'b0;
    else if (pull !== 1'b0) x = 1'bx;
  end
  assign Z = ~x;
endmodule
