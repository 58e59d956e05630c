.subckt dcvs_spl_1 A VGND VNB VPB VPWR X X_N
MN_INV AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP_INV AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MN_XN X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN_X X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP_XN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
MP_X X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
.ends
