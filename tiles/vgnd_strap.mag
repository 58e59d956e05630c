magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< locali >>
rect -17 19 17 143
<< viali >>
rect -17 19 17 53
<< end >>
