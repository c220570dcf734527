* tie-high: pfet from VPWR to HI, gate held low by an nfet diode to VGND (like a tie cell)
.subckt ttiehi VGND VNB VPB VPWR HI
X0 HI g VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X1 g g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* planted fault: a weak long device
.subckt ttiehi_weak VGND VNB VPB VPWR HI
X0 HI g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=5
X1 g g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* tie-low: nfet from LO to VGND, gate held high by a pfet diode to VPWR
.subckt ttielo VGND VNB VPB VPWR LO
X0 LO g VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X1 g g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
* tap and fill: no devices
.subckt ttap VGND VPWR
.ends
.subckt tfill VGND VNB VPB VPWR
.ends
* leaky fill (planted fault): a resistor across the supply
.subckt tfill_leaky VGND VNB VPB VPWR
R0 VPWR VGND 100k
.ends
