magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< nsubdiff >>
rect -21 521 21 603
<< nsubdiffcont >>
rect -17 545 17 579
<< locali >>
rect -17 529 17 647
<< viali >>
rect -17 613 17 647
<< end >>
