* es_nor2_1: Y = !(A | B). Internal net: p1 (the P stack node).
.subckt es_nor2_1 A B Y VPWR VGND VPB VNB
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends
