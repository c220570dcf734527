* es_aog_dom_1: domino AND-OR (and-or-gate), Z = CK & (A|B) & G, precharged by CK=0 (Z=0).
* X dynamic node, n1 inner stack node, f foot node.
.subckt es_aog_dom_1 CK A B G Z VPWR VGND VPB VNB
XMPRE X CK VPWR VPB sky130_fd_pr__pfet_01v8 w={w_pre} l=0.15 m={nf_pre}
XMA X A n1 VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMB X B n1 VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMG n1 G f VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMF f CK VGND VNB {nfet} w={w_foot} l=0.15 m={nf_foot}
XMK X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_keep} l={l_keep}
XMIP Z X VPWR VPB sky130_fd_pr__pfet_01v8 w={w_invp} l=0.15 m={nf_invp}
XMIN Z X VGND VNB {nfet} w={w_invn} l=0.15 m={nf_invn}
.ends
