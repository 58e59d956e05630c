magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< scpmos >>
rect -15 367 15 619
<< pdiff >>
rect -48 367 -15 619
rect 15 367 48 619
<< poly >>
rect -15 619 15 645
<< end >>
