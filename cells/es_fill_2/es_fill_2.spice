* es_fill_2: rails and nwell only, no devices.
.subckt es_fill_2 VPWR VGND VPB VNB
.ends
