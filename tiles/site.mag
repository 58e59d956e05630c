magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< nwell >>
rect 0 314 96 666
<< pwell >>
rect 0 0 96 314
<< metal1 >>
rect 0 0 96 60
rect 0 606 96 666
<< end >>
