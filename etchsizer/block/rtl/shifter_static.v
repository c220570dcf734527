// shifter_static: the static twin of the shifter arrays (etchsizer/block/shifter.py), written as RTL.
// The same function as shifter.golden: a 16-bit word d shifted (rot = 0, zero fill) or rotated (rot = 1)
// left (dir = 0) or right (dir = 1) by amt (0-15). Combinational; synthesized by ORFS's Yosys/ABC.
module shifter_static (
  input  wire [15:0] d,
  input  wire [3:0]  amt,
  input  wire        dir,
  input  wire        rot,
  output wire [15:0] y
);
  // a right operation by k is the left rotate by (16 - k) mod 16 of the word; the bits that wrapped
  // around are cleared for a shift
  wire [3:0]  k     = dir ? (4'd0 - amt) : amt;
  wire [31:0] twice = {d, d} << k;
  wire [15:0] rotl  = twice[31:16];
  // keep[i]: bit i of the result comes from a bit of d that did not wrap around
  wire [15:0] keep  = dir ? (16'hFFFF >> amt) : (16'hFFFF << amt);
  assign y = rot ? rotl : (rotl & keep);
endmodule
