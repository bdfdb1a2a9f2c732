# Configuration with a garbled cell entry
[library]
cells = ["array_nfet_1x1_w1_l1", array_nfet_7x2_w1_l1]
