magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< ndiff >>
rect -25 68 25 236
<< ndiffc >>
rect -17 93 17 127
rect -17 167 17 201
<< locali >>
rect -17 77 17 217
<< end >>
