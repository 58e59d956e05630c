.subckt dcvs_xor2_2 A A_N B B_N VGND VNB VPB VPWR X X_N
MN_A STACK_A A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
MN_A_N STACK_A_N A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
MN_B_N_SET SET_N B_N STACK_A VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
MN_B_SET SET_N B STACK_A_N VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
MN_B_RESET RESET_N B STACK_A VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
MN_B_N_RESET RESET_N B_N STACK_A_N VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
MP_SET SET_N RESET_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4
MP_RESET RESET_N SET_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4
MN_X X SET_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
MP_X X SET_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
MN_X_N X_N RESET_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
MP_X_N X_N RESET_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
.ends
