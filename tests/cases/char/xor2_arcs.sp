* dcvs_xor2_1 at tt at input slew 0.28 ns with 7 fF on each output, A switching with B low and with B high
.lib "MODELS" tt
.include "NETLIST"
.temp 25
.option method=gear

* 0 to 100 % in 0.4667 ns, which is 0.28 ns from 20 to 80 %
vdd vpwr 0 1.8
va a 0 pwl(0 0 1n 0 1.466667n 1.8 6n 1.8 6.466667n 0)
van an 0 pwl(0 1.8 1n 1.8 1.466667n 0 6n 0 6.466667n 1.8)

xlow a an 0 vpwr 0 0 vpwr vpwr x_low xn_low dcvs_xor2_1
c_low x_low 0 7f
cn_low xn_low 0 7f

xhigh a an vpwr 0 0 0 vpwr vpwr x_high xn_high dcvs_xor2_1
c_high x_high 0 7f
cn_high xn_high 0 7f

.tran 1p 11n 0 2p

* with B low X follows A, and with B high it falls as A rises
.meas tran low_x_rise trig v(a) val=0.9 rise=1 targ v(x_low) val=0.9 rise=1
.meas tran low_x_fall trig v(a) val=0.9 fall=1 targ v(x_low) val=0.9 fall=1
.meas tran low_xn_rise trig v(a) val=0.9 fall=1 targ v(xn_low) val=0.9 rise=1
.meas tran low_xn_fall trig v(a) val=0.9 rise=1 targ v(xn_low) val=0.9 fall=1
.meas tran high_x_rise trig v(a) val=0.9 fall=1 targ v(x_high) val=0.9 rise=1
.meas tran high_x_fall trig v(a) val=0.9 rise=1 targ v(x_high) val=0.9 fall=1
.meas tran high_xn_rise trig v(a) val=0.9 rise=1 targ v(xn_high) val=0.9 rise=1
.meas tran high_xn_fall trig v(a) val=0.9 fall=1 targ v(xn_high) val=0.9 fall=1
.end
