magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< poly >>
rect -33 -27 33 27
<< polycont >>
rect -17 -17 17 17
<< locali >>
rect -17 -33 17 33
<< end >>
