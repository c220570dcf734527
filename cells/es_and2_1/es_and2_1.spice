* es_and2_1: Y = A & B. Stage 1 X = !(A & B) (n1: its N stack node), stage 2 Y = !X.
.subckt es_and2_1 A B Y VPWR VGND VPB VNB
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w={wn1} l=0.15
XMNB X B n1 VNB sky130_fd_pr__nfet_01v8 w={wn1} l=0.15
XMPA X A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp1} l=0.15
XMPB X B VPWR VPB sky130_fd_pr__pfet_01v8 w={wp1} l=0.15
XMN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w={wn2} l=0.15
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={wp2} l=0.15
.ends
