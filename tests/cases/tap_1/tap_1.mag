magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< nwell >>
rect -38 314 134 666
<< pwell >>
rect 0 0 96 314
<< metal1 >>
rect 0 0 96 60
rect 0 606 96 666
<< psubdiff >>
rect 27 63 69 145
<< psubdiffcont >>
rect 31 87 65 121
<< nsubdiff >>
rect 27 521 69 603
<< nsubdiffcont >>
rect 31 545 65 579
<< locali >>
rect 31 53 65 137
rect 31 529 65 613
<< viali >>
rect 31 19 65 53
rect 31 613 65 647
<< labels >>
rlabel metal1 0 0 0 60 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 606 0 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 0 0 0 314 0 VNB
rlabel nwell 0 314 0 666 0 VPB
rlabel metal1 96 0 96 60 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 96 606 96 666 0 VPWR
port 2 nsew power bidirectional
rlabel pwell 96 0 96 314 0 VNB
rlabel nwell 96 314 96 666 0 VPB
<< properties >>
string FIXED_BBOX 0 0 96 666
<< end >>
