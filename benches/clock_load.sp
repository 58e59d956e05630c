clock load of dcvs_saff_1 and sky130_fd_sc_hd__dfxbp_1

* planned flip-flop, schematic
.subckt dcvs_saff_1 CLK D D_N VGND VNB VPB VPWR Q Q_N
XN_TAIL tail CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_D set_source D tail VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_D_N reset_source D_N tail VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_BRIDGE set_source VPWR reset_source VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_SET set_n reset_n set_source VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_RESET reset_n set_n reset_source VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_SET set_n reset_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP_RESET reset_n set_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP_PRECHARGE_SET set_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP_PRECHARGE_RESET reset_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

XP_Q_SET Q set_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP_Q_HOLD Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN_Q_SET Q set_n q_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_Q_HOLD q_stack Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_Q_N_RESET Q_N reset_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP_Q_N_HOLD Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN_Q_N_RESET Q_N reset_n q_n_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_Q_N_HOLD q_n_stack Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* supplies and held data
VPWR vpwr 0 {vdd}
VDATA_HIGH data_high 0 {vdd}
VDATA_LOW data_low 0 0

* one clock source per instance, so that each draws its own charge
VCLK_SAFF_D0 clk_saff_d0 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
VCLK_SAFF_D1 clk_saff_d1 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
VCLK_DFXBP_D0 clk_dfxbp_d0 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
VCLK_DFXBP_D1 clk_dfxbp_d1 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)

XSAFF_D0 clk_saff_d0 data_low data_high 0 0 vpwr vpwr saff_d0_q saff_d0_q_n dcvs_saff_1
XSAFF_D1 clk_saff_d1 data_high data_low 0 0 vpwr vpwr saff_d1_q saff_d1_q_n dcvs_saff_1
XDFXBP_D0 clk_dfxbp_d0 data_low 0 0 vpwr vpwr dfxbp_d0_q dfxbp_d0_q_n sky130_fd_sc_hd__dfxbp_1
XDFXBP_D1 clk_dfxbp_d1 data_high 0 0 vpwr vpwr dfxbp_d1_q dfxbp_d1_q_n sky130_fd_sc_hd__dfxbp_1

.tran 1p 12n 0 1p

* third rising edge, once Q already holds D
* The window runs 1.5 ns past the start of the ramp, so that charge drawn
* while the sense stage and the clock inverter settle is counted.
.meas tran saff_charge_d0 integ i(VCLK_SAFF_D0) from=9n to=10.5n
.meas tran saff_charge_d1 integ i(VCLK_SAFF_D1) from=9n to=10.5n
.meas tran dfxbp_charge_d0 integ i(VCLK_DFXBP_D0) from=9n to=10.5n
.meas tran dfxbp_charge_d1 integ i(VCLK_DFXBP_D1) from=9n to=10.5n

* pin capacitance in fF
* A source delivering charge shows negative current, hence the sign.
.meas tran saff_clk_ff_d0 param='-saff_charge_d0/vdd*1e15'
.meas tran saff_clk_ff_d1 param='-saff_charge_d1/vdd*1e15'
.meas tran dfxbp_clk_ff_d0 param='-dfxbp_charge_d0/vdd*1e15'
.meas tran dfxbp_clk_ff_d1 param='-dfxbp_charge_d1/vdd*1e15'
.meas tran saff_per_dfxbp_d0 param='saff_clk_ff_d0/dfxbp_clk_ff_d0'
.meas tran saff_per_dfxbp_d1 param='saff_clk_ff_d1/dfxbp_clk_ff_d1'

* held outputs
.meas tran saff_q_d0 find v(saff_d0_q) at=10.5n
.meas tran saff_q_d1 find v(saff_d1_q) at=10.5n
.meas tran dfxbp_q_d0 find v(dfxbp_d0_q) at=10.5n
.meas tran dfxbp_q_d1 find v(dfxbp_d1_q) at=10.5n

.end
