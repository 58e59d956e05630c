magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< pdiff >>
rect -25 535 25 619
<< pdiffc >>
rect -17 560 17 594
<< locali >>
rect -17 544 17 610
<< end >>
