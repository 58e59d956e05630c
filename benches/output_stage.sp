output stage of the DCVS cells against the kit

* dcvs_and2_1 with its outputs on the core nodes, schematic
.subckt and2_unbuffered A A_N B B_N VGND VNB VPB VPWR X X_N
XN_A X_N A stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_B stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_A_N X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_B_N X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_X X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP_X_N X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* dcvs_and2_1 with a static inverter on each core node, schematic
* A and B pull set_n low, and the inverter on set_n gives X.
.subckt and2_buffered A A_N B B_N VGND VNB VPB VPWR X X_N
XN_A1 set_n A stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_A2 set_n A stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_B1 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_B2 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_A_N1 reset_n A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_A_N2 reset_n A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_B_N1 reset_n B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_B_N2 reset_n B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_SET set_n reset_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP_RESET reset_n set_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

XN_X1 X set_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_X2 X set_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_X1 X set_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP_X2 X set_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN_X_N1 X_N reset_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_X_N2 X_N reset_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_X_N1 X_N reset_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP_X_N2 X_N reset_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* kit pairs with the ports of the DCVS cell that each stands against
.subckt buf_1_inv_1 A VGND VNB VPB VPWR X X_N
XBUFFER A VGND VNB VPB VPWR X sky130_fd_sc_hd__buf_1
XINVERTER A VGND VNB VPB VPWR X_N sky130_fd_sc_hd__inv_1
.ends

.subckt buf_2_inv_2 A VGND VNB VPB VPWR X X_N
XBUFFER A VGND VNB VPB VPWR X sky130_fd_sc_hd__buf_2
XINVERTER A VGND VNB VPB VPWR X_N sky130_fd_sc_hd__inv_2
.ends

.subckt buf_4_inv_4 A VGND VNB VPB VPWR X X_N
XBUFFER A VGND VNB VPB VPWR X sky130_fd_sc_hd__buf_4
XINVERTER A VGND VNB VPB VPWR X_N sky130_fd_sc_hd__inv_4
.ends

* The single-ended pairs read neither A_N nor B_N.
.subckt and2_1_nand2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XAND A B VGND VNB VPB VPWR X sky130_fd_sc_hd__and2_1
XNAND A B VGND VNB VPB VPWR X_N sky130_fd_sc_hd__nand2_1
.ends

.subckt and2_2_nand2_2 A A_N B B_N VGND VNB VPB VPWR X X_N
XAND A B VGND VNB VPB VPWR X sky130_fd_sc_hd__and2_2
XNAND A B VGND VNB VPB VPWR X_N sky130_fd_sc_hd__nand2_2
.ends

.subckt and2_4_nand2_4 A A_N B B_N VGND VNB VPB VPWR X X_N
XAND A B VGND VNB VPB VPWR X sky130_fd_sc_hd__and2_4
XNAND A B VGND VNB VPB VPWR X_N sky130_fd_sc_hd__nand2_4
.ends

* xor2 on X and xnor2 on X_N, reading neither A_N nor B_N
.subckt xor2_1_xnor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XXOR A B VGND VNB VPB VPWR X sky130_fd_sc_hd__xor2_1
XXNOR A B VGND VNB VPB VPWR X_N sky130_fd_sc_hd__xnor2_1
.ends

.subckt xor2_2_xnor2_2 A A_N B B_N VGND VNB VPB VPWR X X_N
XXOR A B VGND VNB VPB VPWR X sky130_fd_sc_hd__xor2_2
XXNOR A B VGND VNB VPB VPWR X_N sky130_fd_sc_hd__xnor2_2
.ends

* The kit's and2 alone gives the input capacitance of A that the DCVS and2
* stands against, since the pair's A feeds the nand2 as well. B is tied high.
.subckt and2_1 A VGND VNB VPB VPWR X
XAND A VPWR VGND VNB VPB VPWR X sky130_fd_sc_hd__and2_1
.ends

.subckt and2_2 A VGND VNB VPB VPWR X
XAND A VPWR VGND VNB VPB VPWR X sky130_fd_sc_hd__and2_2
.ends

.subckt and2_4 A VGND VNB VPB VPWR X
XAND A VPWR VGND VNB VPB VPWR X sky130_fd_sc_hd__and2_4
.ends

* splitter, then dcvs_and2_1 eight times, each loaded by the next stage
.subckt chain A B B_N VGND VNB VPB VPWR X1 X1_N X2 X2_N X3 X3_N X4 X4_N X5 X5_N X6 X6_N X7 X7_N X8 X8_N X9 X9_N X10 X10_N
XSPLITTER A VGND VNB VPB VPWR X1 X1_N dcvs_spl_1
XSTAGE2 X1 X1_N B B_N VGND VNB VPB VPWR X2 X2_N dcvs_and2_1
XSTAGE3 X2 X2_N B B_N VGND VNB VPB VPWR X3 X3_N dcvs_and2_1
XSTAGE4 X3 X3_N B B_N VGND VNB VPB VPWR X4 X4_N dcvs_and2_1
XSTAGE5 X4 X4_N B B_N VGND VNB VPB VPWR X5 X5_N dcvs_and2_1
XSTAGE6 X5 X5_N B B_N VGND VNB VPB VPWR X6 X6_N dcvs_and2_1
XSTAGE7 X6 X6_N B B_N VGND VNB VPB VPWR X7 X7_N dcvs_and2_1
XSTAGE8 X7 X7_N B B_N VGND VNB VPB VPWR X8 X8_N dcvs_and2_1
XSTAGE9 X8 X8_N B B_N VGND VNB VPB VPWR X9 X9_N dcvs_and2_1
XLOAD X9 X9_N B B_N VGND VNB VPB VPWR X10 X10_N dcvs_and2_1
.ends

* The kit's chain, buf_1 with inv_1, then and2_1 with nand2_1 eight times.
* X feeds A of the next pair, and X_N feeds A of a pair of its own, so that
* both rails carry one pair's input as both rails of the chain above do.
.subckt kit_chain A VGND VNB VPB VPWR X1 X1_N X2 X2_N X3 X3_N X4 X4_N X5 X5_N X6 X6_N X7 X7_N X8 X8_N X9 X9_N X10 X10_N
XSTAGE1 A VGND VNB VPB VPWR X1 X1_N buf_1_inv_1
XSTAGE2 X1 VGND VPWR VGND VGND VNB VPB VPWR X2 X2_N and2_1_nand2_1
XSTAGE3 X2 VGND VPWR VGND VGND VNB VPB VPWR X3 X3_N and2_1_nand2_1
XSTAGE4 X3 VGND VPWR VGND VGND VNB VPB VPWR X4 X4_N and2_1_nand2_1
XSTAGE5 X4 VGND VPWR VGND VGND VNB VPB VPWR X5 X5_N and2_1_nand2_1
XSTAGE6 X5 VGND VPWR VGND VGND VNB VPB VPWR X6 X6_N and2_1_nand2_1
XSTAGE7 X6 VGND VPWR VGND VGND VNB VPB VPWR X7 X7_N and2_1_nand2_1
XSTAGE8 X7 VGND VPWR VGND VGND VNB VPB VPWR X8 X8_N and2_1_nand2_1
XSTAGE9 X8 VGND VPWR VGND VGND VNB VPB VPWR X9 X9_N and2_1_nand2_1
XLOAD X9 VGND VPWR VGND VGND VNB VPB VPWR X10 X10_N and2_1_nand2_1
XSIDE1 X1_N VGND VPWR VGND VGND VNB VPB VPWR SIDE1 SIDE1_N and2_1_nand2_1
XSIDE2 X2_N VGND VPWR VGND VGND VNB VPB VPWR SIDE2 SIDE2_N and2_1_nand2_1
XSIDE3 X3_N VGND VPWR VGND VGND VNB VPB VPWR SIDE3 SIDE3_N and2_1_nand2_1
XSIDE4 X4_N VGND VPWR VGND VGND VNB VPB VPWR SIDE4 SIDE4_N and2_1_nand2_1
XSIDE5 X5_N VGND VPWR VGND VGND VNB VPB VPWR SIDE5 SIDE5_N and2_1_nand2_1
XSIDE6 X6_N VGND VPWR VGND VGND VNB VPB VPWR SIDE6 SIDE6_N and2_1_nand2_1
XSIDE7 X7_N VGND VPWR VGND VGND VNB VPB VPWR SIDE7 SIDE7_N and2_1_nand2_1
XSIDE8 X8_N VGND VPWR VGND VGND VNB VPB VPWR SIDE8 SIDE8_N and2_1_nand2_1
XSIDE9 X9_N VGND VPWR VGND VGND VNB VPB VPWR SIDE9 SIDE9_N and2_1_nand2_1
.ends

.end
