* es_tie_2: HI = 1, LO = 0, two fingers on each device (see es_tie_1).
.subckt es_tie_2 HI LO VPWR VGND VPB VNB
XDA0 a a VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XDA1 a a VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XHI0 HI a VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XHI1 HI a VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XDB0 b b VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XDB1 b b VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XLO0 LO b VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XLO1 LO b VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends
