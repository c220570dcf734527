* es_or2_1: Y = A | B. Stage 1 X = !(A | B) (p1: its P stack node), stage 2 Y = !X.
.subckt es_or2_1 A B Y VPWR VGND VPB VNB
XMNA X A VGND VNB sky130_fd_pr__nfet_01v8 w={wn1} l=0.15
XMNB X B VGND VNB sky130_fd_pr__nfet_01v8 w={wn1} l=0.15
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp1} l=0.15
XMPB X B p1 VPB sky130_fd_pr__pfet_01v8 w={wp1} l=0.15
XMN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w={wn2} l=0.15
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={wp2} l=0.15
.ends
