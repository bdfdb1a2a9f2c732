magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 58 0 258 400
rect 428 0 628 400
rect 686 0 886 400
rect 1056 0 1256 400
<< ndiff >>
rect 0 0 58 400
rect 258 0 316 400
rect 370 0 428 400
rect 628 0 686 400
rect 886 0 944 400
rect 998 0 1056 400
rect 1256 0 1314 400
<< ndiffc >>
rect 12 8 46 392
rect 270 8 304 392
rect 382 8 416 392
rect 640 8 674 392
rect 898 8 932 392
rect 1010 8 1044 392
rect 1268 8 1302 392
<< psubdiff >>
rect 0 -266 1314 -184
rect -200 -466 1514 -412
rect -200 644 1514 698
rect -200 -412 -146 644
rect 1460 -412 1514 644
<< psubdiffcont >>
rect 24 -242 1290 -208
rect -100 -456 1414 -422
<< poly >>
rect 58 400 258 426
rect 58 -104 258 0
rect 428 400 628 448
rect 686 400 886 448
rect 370 448 944 498
rect 1056 400 1256 426
rect 1056 -104 1256 0
<< polycont >>
rect 141 -88 175 -54
rect 382 456 932 490
rect 1139 -88 1173 -54
<< locali >>
rect 12 -208 304 408
rect 366 456 936 490
rect 382 -60 416 392
rect 640 -8 674 392
rect 898 -60 932 392
rect 1010 -208 1302 408
rect 8 -242 1306 -208
rect -108 -456 1422 -422
<< labels >>
rlabel locali 8 -242 1306 -208 0 b
port 1 nsew ground bidirectional
<< end >>
