* es_inv_1: Y = !A. Hand-written schematic; {w...} are taken from params.yaml.
.subckt es_inv_1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends
