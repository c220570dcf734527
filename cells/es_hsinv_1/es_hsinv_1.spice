* es_hsinv_1: high-skew inverter Z = !A (strong P, weak N), the skew of the N-block output inverters.
.subckt es_hsinv_1 A Z VPWR VGND VPB VNB
XMIP Z A VPWR VPB sky130_fd_pr__pfet_01v8 w={w_invp} l=0.15 m={nf_invp}
XMIN Z A VGND VNB sky130_fd_pr__nfet_01v8 w={w_invn} l=0.15 m={nf_invn}
.ends
