.subckt tap_1 VGND VPWR
.ends
