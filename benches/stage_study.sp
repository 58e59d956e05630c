output stages of the dcvs and2, schematic candidates against the drawn cell and the kit

* Every device terminal takes the diffusion of a contact column at the end
* of a drawn finger, 0.265 um along the device, so that the schematics carry
* junction capacitance as the extracted cells do. The wiring estimate is a
* capacitor on each net of the size that the extracted dcvs_and2_1 shows on
* the same net, all of it to ground but the 0.40 fF between set_n and
* reset_n, which switch against each other. A one-inverter stage has no
* x_in or x_n_in, and its core nets keep the estimate of the drawn cell.
.subckt nfet d g s b width=0.42 fingers=1
XFINGER d g s b sky130_fd_pr__nfet_01v8 w={width} l=0.15 m={fingers} ad={0.265*width} as={0.265*width} pd={0.53+2*width} ps={0.53+2*width}
.ends

.subckt pfet d g s b width=0.42 fingers=1
XFINGER d g s b sky130_fd_pr__pfet_01v8 w={width} l=0.15 m={fingers} ad={0.265*width} as={0.265*width} pd={0.53+2*width} ps={0.53+2*width}
.ends

.subckt inverter in out VGND VNB VPB VPWR nfet_width=0.42 nfet_fingers=1 pfet_width=0.42 pfet_fingers=1
XN out in VGND VNB nfet width={nfet_width} fingers={nfet_fingers}
XP out in VPWR VPB pfet width={pfet_width} fingers={pfet_fingers}
.ends

* core: A in series with B pulls set_n, A_N and B_N in parallel pull
* reset_n, and a cross-coupled pfet pulls each node high
.subckt core A A_N B B_N set_n reset_n VGND VNB VPB VPWR tree=1 cross=1 wiring=1
XN_A set_n A stack VNB nfet width=0.84 fingers={tree}
XN_B stack B VGND VNB nfet width=0.84 fingers={tree}
XN_A_N reset_n A_N VGND VNB nfet width=0.84 fingers={tree}
XN_B_N reset_n B_N VGND VNB nfet width=0.84 fingers={tree}
XP_SET set_n reset_n VPWR VPB pfet width=0.42 fingers={cross}
XP_RESET reset_n set_n VPWR VPB pfet width=0.42 fingers={cross}
CA A VGND {wiring*0.46f}
CA_N A_N VGND {wiring*0.39f}
CB B VGND {wiring*0.34f}
CB_N B_N VGND {wiring*0.42f}
CSET set_n VGND {wiring*1.83f}
CRESET reset_n VGND {wiring*2.06f}
CCROSS set_n reset_n {wiring*0.40f}
.ends

* today's stage: a buffer of two inverters on each core node, X from reset_n
.subckt buffer A A_N B B_N VGND VNB VPB VPWR X X_N tree=1 cross=1
+ first_nfet_width=0.42 first_nfet_fingers=1 first_pfet_width=0.42 first_pfet_fingers=1
+ output_nfet_width=0.42 output_nfet_fingers=2 output_pfet_width=0.42 output_pfet_fingers=2
XCORE A A_N B B_N set_n reset_n VGND VNB VPB VPWR core tree={tree} cross={cross}
XFIRST_SET set_n x_n_in VGND VNB VPB VPWR inverter nfet_width={first_nfet_width} nfet_fingers={first_nfet_fingers}
+ pfet_width={first_pfet_width} pfet_fingers={first_pfet_fingers}
XFIRST_RESET reset_n x_in VGND VNB VPB VPWR inverter nfet_width={first_nfet_width} nfet_fingers={first_nfet_fingers}
+ pfet_width={first_pfet_width} pfet_fingers={first_pfet_fingers}
XOUTPUT_X x_in X VGND VNB VPB VPWR inverter nfet_width={output_nfet_width} nfet_fingers={output_nfet_fingers}
+ pfet_width={output_pfet_width} pfet_fingers={output_pfet_fingers}
XOUTPUT_X_N x_n_in X_N VGND VNB VPB VPWR inverter nfet_width={output_nfet_width} nfet_fingers={output_nfet_fingers}
+ pfet_width={output_pfet_width} pfet_fingers={output_pfet_fingers}
CX_IN x_in VGND 1.11f
CX_N_IN x_n_in VGND 1.11f
CX X VGND 0.40f
CX_N X_N VGND 0.40f
.ends

* one inverter on each core node, X from set_n
.subckt single A A_N B B_N VGND VNB VPB VPWR X X_N tree=1 cross=1 wiring=1
+ output_nfet_width=0.42 output_nfet_fingers=2 output_pfet_width=0.42 output_pfet_fingers=2
XCORE A A_N B B_N set_n reset_n VGND VNB VPB VPWR core tree={tree} cross={cross} wiring={wiring}
XOUTPUT_X set_n X VGND VNB VPB VPWR inverter nfet_width={output_nfet_width} nfet_fingers={output_nfet_fingers}
+ pfet_width={output_pfet_width} pfet_fingers={output_pfet_fingers}
XOUTPUT_X_N reset_n X_N VGND VNB VPB VPWR inverter nfet_width={output_nfet_width} nfet_fingers={output_nfet_fingers}
+ pfet_width={output_pfet_width} pfet_fingers={output_pfet_fingers}
CX X VGND {wiring*0.40f}
CX_N X_N VGND {wiring*0.40f}
.ends

* candidates by drive, fingers per role
.subckt buffer_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N buffer
.ends

* the first inverters skewed, a wide nfet against a narrow pfet
.subckt buffer_skewed_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N buffer first_nfet_width=0.84
.ends

.subckt single_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single
.ends

.subckt single_cross2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single cross=2
.ends

* the output inverters skewed, three narrow nfets against two narrow pfets
.subckt single_three_nfet_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single cross=2 output_nfet_fingers=3
.ends

.subckt single_three_nfet_2 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single tree=2 cross=4 output_nfet_fingers=6 output_pfet_fingers=4
.ends

.subckt single_three_nfet_4 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single tree=4 cross=8 output_nfet_fingers=12 output_pfet_fingers=8
.ends

* single_three_nfet_1 with half the wiring estimate on every net
.subckt single_three_nfet_light_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single cross=2 output_nfet_fingers=3 wiring=0.5
.ends

* The core nets of the drawn dcvs_and2 gain about 0.09 fF a site from
* drive 1 to 4, which puts the sketched 12, 21 and 41 sites of
* single_three_nfet at 0.8, 1.2 and 1.9 times the estimate of drive 1.
.subckt single_three_nfet_wired_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single cross=2 output_nfet_fingers=3 wiring=0.8
.ends

.subckt single_three_nfet_wired_2 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single tree=2 cross=4 output_nfet_fingers=6 output_pfet_fingers=4 wiring=1.2
.ends

.subckt single_three_nfet_wired_4 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single tree=4 cross=8 output_nfet_fingers=12 output_pfet_fingers=8 wiring=1.9
.ends

* the output inverters skewed, two wide nfets against two narrow pfets
.subckt single_wide_nfet_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single cross=2 output_nfet_width=0.84
.ends

* Drives 2 and 4 take wide pfets, as wide in all as those of dcvs_and2_2 and _4.
.subckt single_wide_nfet_2 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single tree=2 cross=4 output_nfet_width=0.84 output_nfet_fingers=4
+ output_pfet_width=1.26 output_pfet_fingers=2
.ends

.subckt single_wide_nfet_4 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single tree=4 cross=8 output_nfet_width=0.84 output_nfet_fingers=8
+ output_pfet_width=1.26 output_pfet_fingers=4
.ends

* the library's drives 2 and 4 of single_wide_nfet, with the wiring of drive 1
.subckt library_2 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single tree=2 cross=4 output_nfet_width=0.84 output_nfet_fingers=4
+ output_pfet_width=0.42 output_pfet_fingers=4
.ends

.subckt library_4 A A_N B B_N VGND VNB VPB VPWR X X_N
XSTAGE A A_N B B_N VGND VNB VPB VPWR X X_N single tree=3 cross=6 output_nfet_width=0.84 output_nfet_fingers=6
+ output_pfet_width=0.42 output_pfet_fingers=6
.ends

* the kit's stage, with the stage before's X_N loaded by a pair on a supply of its own
.subckt kit_and2_1 A A_N B B_N VGND VNB VPB VPWR X X_N VDUMMY
XAND A B VGND VNB VPB VPWR X sky130_fd_sc_hd__and2_1
XNAND A B VGND VNB VPB VPWR X_N sky130_fd_sc_hd__nand2_1
XAND_LOAD A_N VDUMMY VGND VNB VDUMMY VDUMMY and_load sky130_fd_sc_hd__and2_1
XNAND_LOAD A_N VDUMMY VGND VNB VDUMMY VDUMMY nand_load sky130_fd_sc_hd__nand2_1
.ends

.end
