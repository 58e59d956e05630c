* dcvs_spl_1 at tt with 160 fF on one output and a third of that on the other, either way round
.lib "MODELS" tt
.include "NETLIST"
.temp 25
.option method=gear

* 0 to 100 % in 166.7 ps, which is 100 ps from 20 to 80 %
vdd vpwr 0 1.8
va a 0 pwl(0 0 1n 0 1.166667n 1.8 9n 1.8 9.166667n 0)

x1 a 0 0 vpwr vpwr x_heavy xn_heavy dcvs_spl_1
c_heavy x_heavy 0 160f
cn_heavy xn_heavy 0 53.33333f

x2 a 0 0 vpwr vpwr x_light xn_light dcvs_spl_1
c_light x_light 0 53.33333f
cn_light xn_light 0 160f

.tran 1p 17n 0 2p
.meas tran heavy_x_rise when v(x_heavy)=0.9 rise=1
.meas tran heavy_xn_fall when v(xn_heavy)=0.9 fall=1
.meas tran heavy_x_fall when v(x_heavy)=0.9 td=9n fall=1
.meas tran heavy_xn_rise when v(xn_heavy)=0.9 td=9n rise=1
.meas tran light_x_rise when v(x_light)=0.9 rise=1
.meas tran light_xn_fall when v(xn_light)=0.9 fall=1
.meas tran light_x_fall when v(x_light)=0.9 td=9n fall=1
.meas tran light_xn_rise when v(xn_light)=0.9 td=9n rise=1
.end
