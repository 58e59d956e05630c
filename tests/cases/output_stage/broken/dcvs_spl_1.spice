* dcvs_spl_1 with a device of a model that the kit lacks, so that ngspice stops
.subckt dcvs_spl_1 A VGND VNB VPB VPWR X X_N
XN_X_N X_N A VGND VNB nokit_nfet w=0.42 l=0.15
XP_X_N X_N A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN_X X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_X X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends dcvs_spl_1
