.subckt dcvs_and2_4 A A_N B B_N VGND VNB VPB VPWR X X_N
MN_A1 SET_N A STACK1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
MN_B1 STACK1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
MN_A2 SET_N A STACK2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
MN_B2 STACK2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
MN_A3 SET_N A STACK3 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
MN_B3 STACK3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
MN_A_N RESET_N A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=3
MN_B_N RESET_N B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=3
MP_SET SET_N RESET_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=6
MP_RESET RESET_N SET_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=6
MN_X X SET_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=6
MP_X X SET_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=6
MN_X_N X_N RESET_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=6
MP_X_N X_N RESET_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=6
.ends
