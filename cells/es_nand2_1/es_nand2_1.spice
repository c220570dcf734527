* es_nand2_1: Y = !(A & B). Internal net: n1 (the N stack node).
.subckt es_nand2_1 A B Y VPWR VGND VPB VNB
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMNB Y B n1 VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends
