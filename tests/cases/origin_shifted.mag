magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< nwell >>
rect -37 314 327 666
<< pwell >>
rect 1 0 289 314
<< metal1 >>
rect 1 0 289 60
rect 1 606 289 666
<< locali >>
rect 32 100 66 422
<< scnmos >>
rect 130 68 160 152
<< ndiff >>
rect 97 68 130 152
rect 160 68 193 152
<< scpmos >>
rect 130 535 160 619
<< pdiff >>
rect 97 535 130 619
rect 160 535 193 619
<< poly >>
rect 130 42 160 68
rect 130 152 160 535
rect 130 619 160 645
<< labels >>
rlabel locali 32 422 66 422 0 A
port 1 nsew signal input
rlabel metal1 1 0 1 60 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 1 606 1 666 0 VPWR
port 3 nsew power bidirectional
rlabel pwell 1 0 1 314 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 1 314 1 666 0 VPB
port 5 nsew power bidirectional
rlabel metal1 289 0 289 60 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 289 606 289 666 0 VPWR
port 3 nsew power bidirectional
rlabel pwell 289 0 289 314 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 289 314 289 666 0 VPB
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 1 0 289 666
<< end >>
