magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< locali >>
rect 0 0 34 34
<< labels >>
<< properties >>
string FIXED_BBOX 0 0 34 34
<< end >>
