* es_tap: N-tap ties the nwell (VPB) to VPWR, P-tap ties the substrate (VNB) to VGND. No devices.
.subckt es_tap VPWR VGND VPB VNB
.ends

* connect: VPWR VPB
* connect: VGND VNB
