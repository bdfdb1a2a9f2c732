* mirror_nfet_8x1_1x8_w2_l1: 1:64 mirror of 8x1 input against 1x8 output sky130_fd_pr__nfet_01v8, W 2 um, L 1 um
.subckt mirror_nfet_8x1_1x8_w2_l1 in out s b
X0 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X1 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X2 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X3 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X4 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X5 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X6 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X7 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X8 out in o0_1 b sky130_fd_pr__nfet_01v8 w=2 l=1
X9 o0_1 in o0_2 b sky130_fd_pr__nfet_01v8 w=2 l=1
X10 o0_2 in o0_3 b sky130_fd_pr__nfet_01v8 w=2 l=1
X11 o0_3 in o0_4 b sky130_fd_pr__nfet_01v8 w=2 l=1
X12 o0_4 in o0_5 b sky130_fd_pr__nfet_01v8 w=2 l=1
X13 o0_5 in o0_6 b sky130_fd_pr__nfet_01v8 w=2 l=1
X14 o0_6 in o0_7 b sky130_fd_pr__nfet_01v8 w=2 l=1
X15 o0_7 in s b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends mirror_nfet_8x1_1x8_w2_l1
