* es_mux2_1: Y = S ? A1 : A0. SB = !S; Yb = !(S ? A1 : A0): pull-up two P stacks VPWR -S- p0 -A0- Yb and
* VPWR -SB- p1 -A1- Yb, pull-down their dual (A0 | S) VGND -> nm, then (SB | A1) nm -> Yb; output inverter Y = !Yb.
.subckt es_mux2_1 A0 A1 S Y VPWR VGND VPB VNB
XMSN SB S VGND VNB sky130_fd_pr__nfet_01v8 w={wn_aoi} l=0.15
XMSP SB S VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_aoi} l=0.15
XMN0 nm A0 VGND VNB sky130_fd_pr__nfet_01v8 w={wn_aoi} l=0.15
XMN1 nm S VGND VNB sky130_fd_pr__nfet_01v8 w={wn_aoi} l=0.15
XMN2 Yb SB nm VNB sky130_fd_pr__nfet_01v8 w={wn_aoi} l=0.15
XMN3 Yb A1 nm VNB sky130_fd_pr__nfet_01v8 w={wn_aoi} l=0.15
XMP0 Yb A0 p0 VPB sky130_fd_pr__pfet_01v8 w={wp_aoi} l=0.15
XMP1 p0 S VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_aoi} l=0.15
XMP2 Yb A1 p1 VPB sky130_fd_pr__pfet_01v8 w={wp_aoi} l=0.15
XMP3 p1 SB VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_aoi} l=0.15
XMON Y Yb VGND VNB sky130_fd_pr__nfet_01v8 w={wn_out} l=0.15
XMOP Y Yb VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_out} l=0.15
.ends
