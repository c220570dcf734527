* es_qmux_d3lin_1: D3L 2:1 AND-OR, Z = CI1&IN1 | CI2&IN2, precharged by IN1=IN2=0 (Z=0).
* X dynamic node, n1/n2 inner stack nodes, p1 inner precharge-stack node.
.subckt es_qmux_d3lin_1 CI1 IN1 CI2 IN2 Z VPWR VGND VPB VNB
XMP1 p1 IN1 VPWR VPB sky130_fd_pr__pfet_01v8 w={w_pre} l=0.15 m={nf_pre}
XMP2 X IN2 p1 VPB sky130_fd_pr__pfet_01v8 w={w_pre} l=0.15 m={nf_pre}
XMA1 X IN1 n1 VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMB1 n1 CI1 VGND VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMA2 X IN2 n2 VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMB2 n2 CI2 VGND VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMK X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_keep} l={l_keep}
XMIP Z X VPWR VPB sky130_fd_pr__pfet_01v8 w={w_invp} l=0.15 m={nf_invp}
XMIN Z X VGND VNB {nfet} w={w_invn} l=0.15 m={nf_invn}
.ends
