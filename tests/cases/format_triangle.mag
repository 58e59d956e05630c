magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< nwell >>
rect -38 314 326 666
<< pwell >>
rect 0 0 288 314
<< metal1 >>
tri 100 200 120 220 se
rect 0 0 288 60
rect 0 606 288 666
<< locali >>
rect 31 100 65 422
<< scnmos >>
rect 129 68 159 152
<< ndiff >>
rect 96 68 129 152
rect 159 68 192 152
<< scpmos >>
rect 129 535 159 619
<< pdiff >>
rect 96 535 129 619
rect 159 535 192 619
<< poly >>
rect 129 42 159 68
rect 129 152 159 535
rect 129 619 159 645
<< labels >>
rlabel locali 31 422 65 422 0 A
port 1 nsew signal input
rlabel metal1 0 0 0 60 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 0 606 0 666 0 VPWR
port 3 nsew power bidirectional
rlabel pwell 0 0 0 314 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 0 314 0 666 0 VPB
port 5 nsew power bidirectional
rlabel metal1 288 0 288 60 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 288 606 288 666 0 VPWR
port 3 nsew power bidirectional
rlabel pwell 288 0 288 314 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 288 314 288 666 0 VPB
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 666
<< end >>
