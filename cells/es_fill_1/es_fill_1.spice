* es_fill_1: rails and nwell only, no devices.
.subckt es_fill_1 VPWR VGND VPB VNB
.ends
