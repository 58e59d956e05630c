* dcvs_spl_1 at ss with its partner output at half, equal and twice the load
.lib "MODELS" ss
.include "NETLIST"
.temp 100
.option method=gear

vdd vpwr 0 1.6
va a 0 pwl(0 0 1n 0 1.466667n 1.6 6n 1.6 6.466667n 0)

xhalf a 0 0 vpwr vpwr x_half xn_half dcvs_spl_1
c_half x_half 0 14f
cn_half xn_half 0 7f

xequal a 0 0 vpwr vpwr x_equal xn_equal dcvs_spl_1
c_equal x_equal 0 14f
cn_equal xn_equal 0 14f

xtwice a 0 0 vpwr vpwr x_twice xn_twice dcvs_spl_1
c_twice x_twice 0 14f
cn_twice xn_twice 0 28f

.tran 0.5p 11n
.meas tran half_rise trig v(a) val=0.8 rise=1 targ v(x_half) val=0.8 rise=1
.meas tran half_fall trig v(a) val=0.8 fall=1 targ v(x_half) val=0.8 fall=1
.meas tran equal_rise trig v(a) val=0.8 rise=1 targ v(x_equal) val=0.8 rise=1
.meas tran equal_fall trig v(a) val=0.8 fall=1 targ v(x_equal) val=0.8 fall=1
.meas tran twice_rise trig v(a) val=0.8 rise=1 targ v(x_twice) val=0.8 rise=1
.meas tran twice_fall trig v(a) val=0.8 fall=1 targ v(x_twice) val=0.8 fall=1
.end
