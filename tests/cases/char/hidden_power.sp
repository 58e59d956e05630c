* dcvs_and2_1 at tt with B low, A rising and falling at input slew 0.28 ns, 14 fF on each output
.lib "MODELS" tt
.include "NETLIST"
.temp 25
.option method=gear reltol=1e-5

vdd vpwr 0 1.8
va a 0 pwl(0 0 1n 0 1.466667n 1.8 5n 1.8 5.466667n 0 9n 0 9.466667n 1.8 13n 1.8 13.466667n 0)
van an 0 pwl(0 1.8 1n 1.8 1.466667n 0 5n 0 5.466667n 1.8 9n 1.8 9.466667n 0 13n 0 13.466667n 1.8)
vb b 0 0
vbn bn 0 1.8
xcell a an b bn 0 0 vpwr vpwr x xn dcvs_and2_1
c_x x 0 14f
c_xn xn 0 14f

.control
tran 1p 17n
meas tran leakage avg i(vdd) from=0.2n to=0.9n
meas tran charge_rise integ i(vdd) from=9n to=13n
meas tran charge_fall integ i(vdd) from=13n to=17n
meas tran x_end find v(x) at=17n
meas tran xn_end find v(xn) at=17n
let rise_energy = -(charge_rise - leakage * 4e-9) * 1.8
let fall_energy = -(charge_fall - leakage * 4e-9) * 1.8
print rise_energy fall_energy
.endc
.end
