* es_mux2_1: Y = S ? A1 : A0. SB = !S; AOI22 Yb = !(A0 & SB | A1 & S) (N stack nodes n0, n1;
* P node pm between the parallel pairs (A0 | SB) and (S | A1)); output inverter Y = !Yb.
.subckt es_mux2_1 A0 A1 S Y VPWR VGND VPB VNB
XMSN SB S VGND VNB sky130_fd_pr__nfet_01v8 w={wn_s} l=0.15
XMSP SB S VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_s} l=0.15
XMN0 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w={wn_aoi} l=0.15
XMN1 Yb SB n0 VNB sky130_fd_pr__nfet_01v8 w={wn_aoi} l=0.15
XMN2 Yb S n1 VNB sky130_fd_pr__nfet_01v8 w={wn_aoi} l=0.15
XMN3 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w={wn_aoi} l=0.15
XMP0 pm A0 VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_aoi} l=0.15
XMP1 pm SB VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_aoi} l=0.15
XMP2 Yb S pm VPB sky130_fd_pr__pfet_01v8 w={wp_aoi} l=0.15
XMP3 Yb A1 pm VPB sky130_fd_pr__pfet_01v8 w={wp_aoi} l=0.15
XMON Y Yb VGND VNB sky130_fd_pr__nfet_01v8 w={wn_out} l=0.15
XMOP Y Yb VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_out} l=0.15
.ends
