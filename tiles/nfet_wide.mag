magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< scnmos >>
rect -15 68 15 236
<< ndiff >>
rect -48 68 -15 236
rect 15 68 48 236
<< poly >>
rect -15 42 15 68
<< end >>
