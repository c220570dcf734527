* hand-written 2-input NAND
.subckt tnand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X2 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
