.subckt dcvs_spl_4 A VGND VNB VPB VPWR X X_N
MN_X_N X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
MP_X_N X_N A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=4
MN_INPUT AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
MP_INPUT AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=2
MN_X X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
MP_X X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=4
.ends
