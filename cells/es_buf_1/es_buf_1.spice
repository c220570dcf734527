* es_buf_1: Y = A. Stage 1 X = !A, stage 2 Y = !X.
.subckt es_buf_1 A Y VPWR VGND VPB VNB
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w={wn1} l=0.15
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp1} l=0.15
XMN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w={wn2} l=0.15
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={wp2} l=0.15
.ends
