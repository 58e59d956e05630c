magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< ndiff >>
rect -25 68 25 152
<< ndiffc >>
rect -17 93 17 127
<< locali >>
rect -17 77 17 143
<< end >>
