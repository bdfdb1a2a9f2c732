* Array bench case, known ratio high

* The 7-by-2 cells hold four parallel units, so every figure must read +14.2857 %.

.subckt array_nfet_7x2_w2_l1 d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
X1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
X2 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
X3 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends

.subckt array_nfet_1x1_w2_l1 d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends

.subckt array_pfet_7x2_w2_l1 d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1
X1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1
X2 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1
X3 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1
.ends

.subckt array_pfet_1x1_w2_l1 d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1
.ends
