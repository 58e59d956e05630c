magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< locali >>
rect -17 544 17 647
<< viali >>
rect -17 613 17 647
<< end >>
