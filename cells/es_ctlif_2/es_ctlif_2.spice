* es_ctlif_2: static AND, Z = A & CK (nand2 + inverter). Internal net: nz (the nand output).
.subckt es_ctlif_2 A CK Z VPWR VGND VPB VNB
XMNA nz A ns VNB sky130_fd_pr__nfet_01v8 w={w_nandn} l=0.15 m={nf_nandn}
XMNB ns CK VGND VNB sky130_fd_pr__nfet_01v8 w={w_nandn} l=0.15 m={nf_nandn}
XMPA nz A VPWR VPB sky130_fd_pr__pfet_01v8 w={w_nandp} l=0.15 m={nf_nandp}
XMPB nz CK VPWR VPB sky130_fd_pr__pfet_01v8 w={w_nandp} l=0.15 m={nf_nandp}
XMIP Z nz VPWR VPB sky130_fd_pr__pfet_01v8 w={w_invp} l=0.15 m={nf_invp}
XMIN Z nz VGND VNB sky130_fd_pr__nfet_01v8 w={w_invn} l=0.15 m={nf_invn}
.ends
