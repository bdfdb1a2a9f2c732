magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 -266 1314 -184
rect -200 -466 1514 -412
rect -200 644 1514 698
rect -200 -412 -146 644
rect 1460 -412 1514 644
<< psubdiffcont >>
rect 24 -242 1290 -208
rect -100 -456 1414 -422
<< locali >>
rect 8 -242 1306 -208
rect -108 -456 1422 -422
<< labels >>
rlabel locali 8 -242 1306 -208 0 b
port 1 nsew ground bidirectional
<< end >>
