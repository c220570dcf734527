// es_fill_4: filler, 4 site(s); no logic.
`timescale 1ns/1ps
module es_fill_4 ();
endmodule
