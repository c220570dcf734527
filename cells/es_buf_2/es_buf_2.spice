* es_buf_2: Y = A. Stage 1 X = !A, stage 2 Y = !X with two fingers.
.subckt es_buf_2 A Y VPWR VGND VPB VNB
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w={wn1} l=0.15
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp1} l=0.15
XMN20 Y X VGND VNB sky130_fd_pr__nfet_01v8 w={wn2} l=0.15
XMN21 Y X VGND VNB sky130_fd_pr__nfet_01v8 w={wn2} l=0.15
XMP20 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={wp2} l=0.15
XMP21 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={wp2} l=0.15
.ends
