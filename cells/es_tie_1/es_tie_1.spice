* es_tie_1: HI = 1, LO = 0. A diode nfet holds node a low; the pfet with gate a drives HI.
* A diode pfet holds node b high; the nfet with gate b drives LO.
.subckt es_tie_1 HI LO VPWR VGND VPB VNB
XDA a a VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XHI HI a VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XDB b b VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XLO LO b VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends
