* es_fill_4: rails and nwell only, no devices.
.subckt es_fill_4 VPWR VGND VPB VNB
.ends
