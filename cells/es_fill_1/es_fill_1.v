// es_fill_1: filler, 1 site(s); no logic.
`timescale 1ns/1ps
module es_fill_1 ();
endmodule
