// es_tap: well and substrate taps; no logic.
`timescale 1ns/1ps
module es_tap ();
endmodule
