* dcvs_spl_1 and eight dcvs_and2_1 at tt, each loaded by the next stage, with a ninth and2 and 8 fF on each of its outputs
.lib "MODELS" tt
.include "SPLITTER"
.include "AND2"
.temp 25
.option method=gear

* 0 to 100 % in 166.7 ps, which is 100 ps from 20 to 80 %
vdd vpwr 0 1.8
vb b 0 1.8
va a 0 pwl(0 0 1n 0 1.166667n 1.8 9n 1.8 9.166667n 0)

x1 a 0 0 vpwr vpwr s1 s1n dcvs_spl_1
x2 s1 s1n b 0 0 0 vpwr vpwr s2 s2n dcvs_and2_1
x3 s2 s2n b 0 0 0 vpwr vpwr s3 s3n dcvs_and2_1
x4 s3 s3n b 0 0 0 vpwr vpwr s4 s4n dcvs_and2_1
x5 s4 s4n b 0 0 0 vpwr vpwr s5 s5n dcvs_and2_1
x6 s5 s5n b 0 0 0 vpwr vpwr s6 s6n dcvs_and2_1
x7 s6 s6n b 0 0 0 vpwr vpwr s7 s7n dcvs_and2_1
x8 s7 s7n b 0 0 0 vpwr vpwr s8 s8n dcvs_and2_1
x9 s8 s8n b 0 0 0 vpwr vpwr s9 s9n dcvs_and2_1
x10 s9 s9n b 0 0 0 vpwr vpwr s10 s10n dcvs_and2_1
c10 s10 0 8f
c10n s10n 0 8f

.tran 1p 17n 0 2p
.meas tran first_rise when v(s1)=0.9 rise=1
.meas tran first_n_rise when v(s1n)=0.9 fall=1
.meas tran last_rise when v(s9)=0.9 rise=1
.meas tran last_n_rise when v(s9n)=0.9 fall=1
.meas tran first_fall when v(s1)=0.9 fall=1
.meas tran first_n_fall when v(s1n)=0.9 rise=1
.meas tran last_fall when v(s9)=0.9 fall=1
.meas tran last_n_fall when v(s9n)=0.9 rise=1
.end
