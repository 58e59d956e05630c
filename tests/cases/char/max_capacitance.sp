* dcvs_spl_1 at ss with its max_capacitance on both outputs and the slowest input slew
.lib "MODELS" ss
.include "NETLIST"
.temp 100
.option method=gear

vdd vpwr 0 1.6
va a 0 pwl(0 0 1n 0 3.5n 1.6 16n 1.6 18.5n 0)
xcell a 0 0 vpwr vpwr x xn dcvs_spl_1
c_x x 0 LOADf
c_xn xn 0 LOADf

.tran 2p 31n
.meas tran x_rise trig v(x) val=0.32 rise=1 targ v(x) val=1.28 rise=1
.meas tran x_fall trig v(x) val=1.28 fall=1 targ v(x) val=0.32 fall=1
.end
