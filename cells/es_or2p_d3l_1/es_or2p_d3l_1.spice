* es_or2p_d3l_1: D3L P-block OR2 for inputs that rest at 1, Z = A | B.
* Y dynamic node (pre-discharged while A=1, Z=1), p1 inner pull-up stack node.
* Evaluates when A and B fall: both 0 -> Y rises -> Z falls. Weak long nfet keeper holds Y low.
.subckt es_or2p_d3l_1 A B Z VPWR VGND VPB VNB
XMPRE Y A VGND VNB sky130_fd_pr__nfet_01v8 w={w_pre} l=0.15
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w={w_pu} l=0.15 m={nf_pu}
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8 w={w_pu} l=0.15 m={nf_pu}
XMK Y Z VGND VNB sky130_fd_pr__nfet_01v8 w={w_keep} l={l_keep}
XMIP Z Y VPWR VPB sky130_fd_pr__pfet_01v8 w={w_invp} l=0.15 m={nf_invp}
XMIN Z Y VGND VNB sky130_fd_pr__nfet_01v8 w={w_invn} l=0.15 m={nf_invn}
.ends
