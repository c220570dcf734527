// es_protocol.vh: the precharge protocol of the dynamic cells' Verilog models, written once.
// A model includes it (`include "es_protocol.vh"; iverilog -I cells) and uses:
//   `ES_PROTOCOL_CHECK(cell, {inputs}, moved, verb)  in its always block, after `pre` is set and before
//       `last = now;`: prints PROTOCOL VIOLATION when an input moved against the protocol while the cell
//       evaluates (pre is not 1). moved: last & ~now for an N-block (inputs may only rise in evaluate),
//       ~last & now for a P-block (they may only fall); verb: fell or rose.
//   `ES_NBLOCK(cell, msb, width, {inputs}, precharge, pull-down)  the whole body of an N-block cell: the
//       dynamic node X (held by the keeper), precharged while `precharge`, discharged while `pull-down`,
//       Z = !X, and the protocol check.
// views/etchsizer.v holds each model with these macros written out (etchsizer/cells/models.py).
`ifndef ES_PROTOCOL_VH
`define ES_PROTOCOL_VH
`define ES_PROTOCOL_CHECK(CELL, PORTS, MOVED, VERB) \
`ifndef SYNTHESIS  // the protocol check is for simulation \
    if (pre !== 1'b1 && |(MOVED) === 1'b1) \
      $display(`"PROTOCOL VIOLATION CELL at %0.3f ns: an input VERB during evaluate (PORTS: %b -> %b)`", \
               $realtime, last, now); \
`endif
`define ES_NBLOCK(CELL, MSB, WIDTH, PORTS, PRE, PULL) \
  reg x = 1'bx;                       // the dynamic node X (held by the keeper) \
  reg [MSB:0] last = WIDTH'bx; \
  wire [MSB:0] now = PORTS; \
  always @(now) begin : step \
    reg pre, pull; \
    pre = PRE;        // precharge device(s) on \
    pull = PULL;   // pull-down path on \
`ES_PROTOCOL_CHECK(CELL, PORTS, last & ~now, fell) \
    last = now; \
    if (pre === 1'b1) x = 1'b1; \
    else if (pull === 1'b1) x = 1'b0; \
    else if (pull !== 1'b0) x = 1'bx; \
  end \
  assign Z = ~x;
`endif
