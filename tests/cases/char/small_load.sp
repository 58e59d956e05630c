* dcvs_spl_1 at tt at the smallest table point, input slew 0.01 ns and 1 fF on each output, at a time step of 0.05 ps
.lib "MODELS" tt
.include "NETLIST"
.temp 25

vdd vpwr 0 1.8
va a 0 pwl(0 0 0.5n 0 0.5166667n 1.8 1.5n 1.8 1.5166667n 0)
xcell a 0 0 vpwr vpwr x xn dcvs_spl_1
c_x x 0 1f
c_xn xn 0 1f

.tran 0.05p 2.5n 0 0.05p
.meas tran x_delay_rise trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
.meas tran x_delay_fall trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
.meas tran xn_delay_fall trig v(a) val=0.9 rise=1 targ v(xn) val=0.9 fall=1
.meas tran xn_delay_rise trig v(a) val=0.9 fall=1 targ v(xn) val=0.9 rise=1
.meas tran x_slew_rise trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
.meas tran x_slew_fall trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
.meas tran xn_slew_fall trig v(xn) val=1.44 fall=1 targ v(xn) val=0.36 fall=1
.meas tran xn_slew_rise trig v(xn) val=0.36 rise=1 targ v(xn) val=1.44 rise=1
.end
