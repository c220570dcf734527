* es_fill_8: rails and nwell only, no devices.
.subckt es_fill_8 VPWR VGND VPB VNB
.ends
