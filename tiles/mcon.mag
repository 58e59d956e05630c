magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< viali >>
rect -17 -17 17 17
<< metal1 >>
rect -29 -23 29 23
<< end >>
