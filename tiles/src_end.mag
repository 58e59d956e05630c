magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< ndiff >>
rect -25 68 28 152
<< pdiff >>
rect -25 535 28 619
<< ndiffc >>
rect -17 93 17 127
<< pdiffc >>
rect -17 560 17 594
<< locali >>
rect -17 19 17 143
rect -17 544 17 647
<< viali >>
rect -17 19 17 53
rect -17 613 17 647
<< end >>
