* dcvs_xor2_1 at tt with 8 fF on each output, the other input high and low, and the partner and smallest loads
.lib "MODELS" tt
.include "NETLIST"
.temp 25
.option method=gear

* 0 to 100 % in 166.7 ps, which is 100 ps from 20 to 80 %
vdd vpwr 0 1.8
va a 0 pwl(0 0 1n 0 1.166667n 1.8 6n 1.8 6.166667n 0)
van an 0 pwl(0 1.8 1n 1.8 1.166667n 0 6n 0 6.166667n 1.8)

* A switching with B high, with B low, and B switching with A low
xhigh a an vpwr 0 0 0 vpwr vpwr x_high xn_high dcvs_xor2_1
c_high x_high 0 8f
cn_high xn_high 0 8f

xlow a an 0 vpwr 0 0 vpwr vpwr x_low xn_low dcvs_xor2_1
c_low x_low 0 8f
cn_low xn_low 0 8f

xb_low 0 vpwr a an 0 0 vpwr vpwr x_b_low xn_b_low dcvs_xor2_1
c_b_low x_b_low 0 8f
cn_b_low xn_b_low 0 8f

* X_N at a tenth and ten times the load of X, B high
xtenth a an vpwr 0 0 0 vpwr vpwr x_tenth xn_tenth dcvs_xor2_1
c_tenth x_tenth 0 8f
cn_tenth xn_tenth 0 0.8f

xtenfold a an vpwr 0 0 0 vpwr vpwr x_tenfold xn_tenfold dcvs_xor2_1
c_tenfold x_tenfold 0 8f
cn_tenfold xn_tenfold 0 80f

* the smallest load of the table on both outputs, B high and low
xsmall_high a an vpwr 0 0 0 vpwr vpwr x_small_high xn_small_high dcvs_xor2_1
c_small_high x_small_high 0 0.5f
cn_small_high xn_small_high 0 0.5f

xsmall_low a an 0 vpwr 0 0 vpwr vpwr x_small_low xn_small_low dcvs_xor2_1
c_small_low x_small_low 0 0.5f
cn_small_low xn_small_low 0 0.5f

.tran 1p 11n 0 2p

* with B high X falls as A rises, and with B or A low it rises
.meas tran high_x_rise trig v(a) val=0.9 fall=1 targ v(x_high) val=0.9 rise=1
.meas tran high_x_fall trig v(a) val=0.9 rise=1 targ v(x_high) val=0.9 fall=1
.meas tran high_x_n_rise trig v(a) val=0.9 rise=1 targ v(xn_high) val=0.9 rise=1
.meas tran high_x_n_fall trig v(a) val=0.9 fall=1 targ v(xn_high) val=0.9 fall=1
.meas tran low_x_rise trig v(a) val=0.9 rise=1 targ v(x_low) val=0.9 rise=1
.meas tran low_x_fall trig v(a) val=0.9 fall=1 targ v(x_low) val=0.9 fall=1
.meas tran low_x_n_rise trig v(a) val=0.9 fall=1 targ v(xn_low) val=0.9 rise=1
.meas tran low_x_n_fall trig v(a) val=0.9 rise=1 targ v(xn_low) val=0.9 fall=1
.meas tran b_low_x_rise trig v(a) val=0.9 rise=1 targ v(x_b_low) val=0.9 rise=1
.meas tran b_low_x_fall trig v(a) val=0.9 fall=1 targ v(x_b_low) val=0.9 fall=1
.meas tran b_low_x_n_rise trig v(a) val=0.9 fall=1 targ v(xn_b_low) val=0.9 rise=1
.meas tran b_low_x_n_fall trig v(a) val=0.9 rise=1 targ v(xn_b_low) val=0.9 fall=1
.meas tran tenth_rise trig v(a) val=0.9 fall=1 targ v(x_tenth) val=0.9 rise=1
.meas tran tenth_fall trig v(a) val=0.9 rise=1 targ v(x_tenth) val=0.9 fall=1
.meas tran tenfold_rise trig v(a) val=0.9 fall=1 targ v(x_tenfold) val=0.9 rise=1
.meas tran tenfold_fall trig v(a) val=0.9 rise=1 targ v(x_tenfold) val=0.9 fall=1

* both rails above half the supply, from the later rise to the earlier fall,
* negative where they are not
.meas tran small_high_rise trig v(xn_small_high) val=0.9 rise=1 targ v(x_small_high) val=0.9 fall=1
.meas tran small_high_fall trig v(x_small_high) val=0.9 rise=1 targ v(xn_small_high) val=0.9 fall=1
.meas tran small_low_rise trig v(x_small_low) val=0.9 rise=1 targ v(xn_small_low) val=0.9 fall=1
.meas tran small_low_fall trig v(xn_small_low) val=0.9 rise=1 targ v(x_small_low) val=0.9 fall=1
.end
