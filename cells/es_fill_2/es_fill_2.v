// es_fill_2: filler, 2 site(s); no logic.
`timescale 1ns/1ps
module es_fill_2 ();
endmodule
