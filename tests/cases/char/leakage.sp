* dcvs_spl_1 at tt with A low, supply current from an operating point at a far lower gmin
.lib "MODELS" tt
.include "NETLIST"
.temp 25
.options gmin=1e-18

vdd vpwr 0 1.8
va a 0 0
xcell a 0 0 vpwr vpwr x xn dcvs_spl_1

.control
op
let current = -i(vdd)
print current
.endc
.end
