magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< psubdiff >>
rect -21 63 21 145
<< psubdiffcont >>
rect -17 87 17 121
<< locali >>
rect -17 19 17 137
<< viali >>
rect -17 19 17 53
<< end >>
