// es_fill_8: filler, 8 site(s); no logic.
`timescale 1ns/1ps
module es_fill_8 ();
endmodule
