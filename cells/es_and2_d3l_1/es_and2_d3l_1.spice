* es_and2_d3l_1: D3L AND2, Z = A & B, precharged by A=0 (Z=0).
* X dynamic node, n1 inner stack node.
.subckt es_and2_d3l_1 A B Z VPWR VGND VPB VNB
XMPRE X A VPWR VPB sky130_fd_pr__pfet_01v8 w={w_pre} l=0.15 m={nf_pre}
XMA X A n1 VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMB n1 B VGND VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMK X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_keep} l={l_keep}
XMIP Z X VPWR VPB sky130_fd_pr__pfet_01v8 w={w_invp} l=0.15 m={nf_invp}
XMIN Z X VGND VNB {nfet} w={w_invn} l=0.15 m={nf_invn}
.ends
