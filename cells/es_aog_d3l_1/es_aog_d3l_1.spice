* es_aog_d3l_1: D3L AND-OR, Z = (A|B) & G, precharged by G=0 (Z=0).
* X dynamic node, n1 inner stack node.
.subckt es_aog_d3l_1 A B G Z VPWR VGND VPB VNB
XMPRE X G VPWR VPB sky130_fd_pr__pfet_01v8 w={w_pre} l=0.15 m={nf_pre}
XMA X A n1 VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMB X B n1 VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMG n1 G VGND VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMK X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_keep} l={l_keep}
XMIP Z X VPWR VPB sky130_fd_pr__pfet_01v8 w={w_invp} l=0.15 m={nf_invp}
XMIN Z X VGND VNB {nfet} w={w_invn} l=0.15 m={nf_invn}
.ends
