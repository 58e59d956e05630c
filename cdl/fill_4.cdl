.subckt fill_4 VGND VNB VPB VPWR
.ends
