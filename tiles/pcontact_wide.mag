magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< pdiff >>
rect -25 367 25 619
<< pdiffc >>
rect -17 413 17 447
rect -17 487 17 521
rect -17 560 17 594
<< locali >>
rect -17 397 17 610
<< end >>
