* dcvs_spl_1 at tt with 8 fF on X and 0.8, 8 and 80 fF on X_N
.lib "MODELS" tt
.include "NETLIST"
.temp 25
.option method=gear

* 0 to 100 % in 166.7 ps, which is 100 ps from 20 to 80 %
vdd vpwr 0 1.8
va a 0 pwl(0 0 1n 0 1.166667n 1.8 6n 1.8 6.166667n 0)

xtenth a 0 0 vpwr vpwr x_tenth xn_tenth dcvs_spl_1
c_tenth x_tenth 0 8f
cn_tenth xn_tenth 0 0.8f

xequal a 0 0 vpwr vpwr x_equal xn_equal dcvs_spl_1
c_equal x_equal 0 8f
cn_equal xn_equal 0 8f

xtenfold a 0 0 vpwr vpwr x_tenfold xn_tenfold dcvs_spl_1
c_tenfold x_tenfold 0 8f
cn_tenfold xn_tenfold 0 80f

.tran 1p 11n 0 2p
.meas tran tenth_rise trig v(a) val=0.9 rise=1 targ v(x_tenth) val=0.9 rise=1
.meas tran tenth_fall trig v(a) val=0.9 fall=1 targ v(x_tenth) val=0.9 fall=1
.meas tran equal_rise trig v(a) val=0.9 rise=1 targ v(x_equal) val=0.9 rise=1
.meas tran equal_fall trig v(a) val=0.9 fall=1 targ v(x_equal) val=0.9 fall=1
.meas tran tenfold_rise trig v(a) val=0.9 rise=1 targ v(x_tenfold) val=0.9 rise=1
.meas tran tenfold_fall trig v(a) val=0.9 fall=1 targ v(x_tenfold) val=0.9 fall=1
.end
