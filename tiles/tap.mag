magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< psubdiff >>
rect 27 63 69 145
<< nsubdiff >>
rect 27 521 69 603
<< psubdiffcont >>
rect 31 87 65 121
<< nsubdiffcont >>
rect 31 545 65 579
<< locali >>
rect 31 19 65 137
rect 31 529 65 647
<< viali >>
rect 31 19 65 53
rect 31 613 65 647
<< end >>
