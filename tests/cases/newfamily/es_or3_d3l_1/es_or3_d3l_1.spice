* es_or3_d3l_1: D3L OR3, Z = A | B | C, precharged while A = B = C = 0 (Z = 0).
* X dynamic node; p1, p2 the precharge stack's inner nodes.
.subckt es_or3_d3l_1 A B C Z VPWR VGND VPB VNB
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w={w_pre} l=0.15
XMP2 p2 B p1 VPB sky130_fd_pr__pfet_01v8 w={w_pre} l=0.15
XMP3 X C p2 VPB sky130_fd_pr__pfet_01v8 w={w_pre} l=0.15
XMA X A VGND VNB sky130_fd_pr__nfet_01v8 w={w_pd} l=0.15
XMB X B VGND VNB sky130_fd_pr__nfet_01v8 w={w_pd} l=0.15
XMC X C VGND VNB sky130_fd_pr__nfet_01v8 w={w_pd} l=0.15
XMK X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_keep} l={l_keep}
XMIP Z X VPWR VPB sky130_fd_pr__pfet_01v8 w={w_invp} l=0.15 m={nf_invp}
XMIN Z X VGND VNB sky130_fd_pr__nfet_01v8 w={w_invn} l=0.15 m={nf_invn}
.ends
