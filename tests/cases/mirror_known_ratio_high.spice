* Mirror bench case, known ratio high

* The output side of each mirror holds three plain units against 28 at its input, so every figure must read +16.667 %.

.subckt mirror_nfet_28x1_7x2_w2_l1 in out s b
X0 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X1 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X2 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X3 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X4 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X5 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X6 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X7 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X8 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X9 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X10 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X11 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X12 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X13 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X14 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X15 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X16 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X17 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X18 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X19 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X20 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X21 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X22 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X23 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X24 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X25 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X26 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X27 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X28 out in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X29 out in s b sky130_fd_pr__nfet_01v8 w=2 l=1
X30 out in s b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends

.subckt mirror_pfet_28x1_7x2_w2_l1 in out s b
X0 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X1 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X2 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X3 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X4 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X5 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X6 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X7 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X8 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X9 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X10 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X11 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X12 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X13 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X14 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X15 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X16 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X17 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X18 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X19 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X20 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X21 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X22 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X23 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X24 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X25 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X26 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X27 in in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X28 out in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X29 out in s b sky130_fd_pr__pfet_01v8 w=2 l=1
X30 out in s b sky130_fd_pr__pfet_01v8 w=2 l=1
.ends
