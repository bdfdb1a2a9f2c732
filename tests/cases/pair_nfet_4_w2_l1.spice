* pair_nfet_4_w2_l1: common-centroid pair of 4 and 4 sky130_fd_pr__nfet_01v8, W 2 um, L 1 um
.subckt pair_nfet_4_w2_l1 d1 d2 g1 g2 s b
X0 d1 g1 s b sky130_fd_pr__nfet_01v8 w=2 l=1
X1 d1 g1 s b sky130_fd_pr__nfet_01v8 w=2 l=1
X2 d1 g1 s b sky130_fd_pr__nfet_01v8 w=2 l=1
X3 d1 g1 s b sky130_fd_pr__nfet_01v8 w=2 l=1
X4 d2 g2 s b sky130_fd_pr__nfet_01v8 w=2 l=1
X5 d2 g2 s b sky130_fd_pr__nfet_01v8 w=2 l=1
X6 d2 g2 s b sky130_fd_pr__nfet_01v8 w=2 l=1
X7 d2 g2 s b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends pair_nfet_4_w2_l1
