* hand-written inverter, Magic-style X cards, sizes in um (kit models set scale=1u)
.subckt tinv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
C0 Y VGND 0.3f
.ends
