magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< ndiff >>
rect -33 68 33 152
<< pdiff >>
rect -33 535 33 619
<< poly >>
rect -33 276 33 306
<< ndiffc >>
rect -17 93 17 127
<< pdiffc >>
rect -17 560 17 594
<< locali >>
rect -17 77 17 610
<< viali >>
rect -17 166 17 200
<< metal1 >>
rect -29 160 29 206
<< end >>
