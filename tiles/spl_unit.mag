magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< scnmos >>
rect 81 68 111 152
rect 369 68 399 152
rect 465 68 495 152
<< scpmos >>
rect 81 535 111 619
rect 369 535 399 619
rect 465 535 495 619
<< ndiff >>
rect 111 68 169 152
rect 311 68 369 152
rect 399 68 465 152
<< pdiff >>
rect 111 535 169 619
rect 311 535 369 619
rect 399 535 465 619
<< poly >>
rect 81 42 111 68
rect 81 152 111 306
rect 41 258 95 324
rect 111 276 465 306
rect 465 42 495 68
rect 465 152 495 535
rect 465 619 495 645
rect 81 456 111 535
rect 81 619 111 645
rect 111 456 179 486
rect 179 444 245 498
rect 369 42 399 68
rect 369 152 399 222
rect 295 192 369 222
rect 235 180 301 234
rect 369 360 399 535
rect 369 619 399 645
rect 295 360 369 390
rect 235 348 301 402
<< ndiffc >>
rect 127 93 161 127
rect 319 93 353 127
rect 415 93 449 127
<< pdiffc >>
rect 127 560 161 594
rect 319 560 353 594
rect 415 560 449 594
<< polycont >>
rect 51 274 85 308
rect 195 454 229 488
rect 251 358 285 392
rect 251 190 285 224
<< locali >>
rect 127 77 161 610
rect 161 358 251 392
rect 251 342 285 408
rect 319 77 353 610
rect 195 438 229 504
rect 229 454 319 488
rect 415 19 449 143
rect 415 544 449 647
rect 31 177 65 422
rect 65 258 85 324
rect 251 174 285 240
rect 195 166 251 224
<< viali >>
rect 415 19 449 53
rect 415 613 449 647
rect 199 166 233 200
<< metal1 >>
rect 187 160 506 206
<< end >>
