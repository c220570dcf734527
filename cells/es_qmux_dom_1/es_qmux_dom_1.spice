* es_qmux_dom_1: domino 2:1 AND-OR, Z = CK & (CI1&IN1 | CI2&IN2).
* X dynamic node, n1/n2 inner stack nodes, f foot node. Precharge when CK=0 (Z=0).
* N devices: model key nfet (cells/schematic.py: nfet_01v8, or nfet_01v8_lvt when params.yaml says pd_lvt: true).
.subckt es_qmux_dom_1 CK CI1 IN1 CI2 IN2 Z VPWR VGND VPB VNB
XMPRE X CK VPWR VPB sky130_fd_pr__pfet_01v8 w={w_pre} l=0.15 m={nf_pre}
XMA1 X IN1 n1 VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMB1 n1 CI1 f VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMA2 X IN2 n2 VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMB2 n2 CI2 f VNB {nfet} w={w_pd} l=0.15 m={nf_pd}
XMF f CK VGND VNB {nfet} w={w_foot} l=0.15 m={nf_foot}
XMK X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_keep} l={l_keep}
XMIP Z X VPWR VPB sky130_fd_pr__pfet_01v8 w={w_invp} l=0.15 m={nf_invp}
XMIN Z X VGND VNB {nfet} w={w_invn} l=0.15 m={nf_invn}
.ends
