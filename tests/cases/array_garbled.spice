* Array bench case, garbled netlist

* The nfet 7-by-2 cell names a device that the kit lacks, so the run must fail.

.subckt array_nfet_7x2_w2_l1 d g s b
X0 d g c0_1 b sky130_fd_pr__nfte_01v8 w=2 l=1
X1 c0_1 g s b sky130_fd_pr__nfte_01v8 w=2 l=1
X2 d g c1_1 b sky130_fd_pr__nfte_01v8 w=2 l=1
X3 c1_1 g s b sky130_fd_pr__nfte_01v8 w=2 l=1
X4 d g c2_1 b sky130_fd_pr__nfte_01v8 w=2 l=1
X5 c2_1 g s b sky130_fd_pr__nfte_01v8 w=2 l=1
X6 d g c3_1 b sky130_fd_pr__nfte_01v8 w=2 l=1
X7 c3_1 g s b sky130_fd_pr__nfte_01v8 w=2 l=1
X8 d g c4_1 b sky130_fd_pr__nfte_01v8 w=2 l=1
X9 c4_1 g s b sky130_fd_pr__nfte_01v8 w=2 l=1
X10 d g c5_1 b sky130_fd_pr__nfte_01v8 w=2 l=1
X11 c5_1 g s b sky130_fd_pr__nfte_01v8 w=2 l=1
X12 d g c6_1 b sky130_fd_pr__nfte_01v8 w=2 l=1
X13 c6_1 g s b sky130_fd_pr__nfte_01v8 w=2 l=1
.ends

.subckt array_nfet_1x1_w2_l1 d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends

.subckt array_pfet_7x2_w2_l1 d g s b
X0 d g c0_1 b sky130_fd_pr__pfet_01v8 w=2 l=1
X1 c0_1 g s b sky130_fd_pr__pfet_01v8 w=2 l=1
X2 d g c1_1 b sky130_fd_pr__pfet_01v8 w=2 l=1
X3 c1_1 g s b sky130_fd_pr__pfet_01v8 w=2 l=1
X4 d g c2_1 b sky130_fd_pr__pfet_01v8 w=2 l=1
X5 c2_1 g s b sky130_fd_pr__pfet_01v8 w=2 l=1
X6 d g c3_1 b sky130_fd_pr__pfet_01v8 w=2 l=1
X7 c3_1 g s b sky130_fd_pr__pfet_01v8 w=2 l=1
X8 d g c4_1 b sky130_fd_pr__pfet_01v8 w=2 l=1
X9 c4_1 g s b sky130_fd_pr__pfet_01v8 w=2 l=1
X10 d g c5_1 b sky130_fd_pr__pfet_01v8 w=2 l=1
X11 c5_1 g s b sky130_fd_pr__pfet_01v8 w=2 l=1
X12 d g c6_1 b sky130_fd_pr__pfet_01v8 w=2 l=1
X13 c6_1 g s b sky130_fd_pr__pfet_01v8 w=2 l=1
.ends

.subckt array_pfet_1x1_w2_l1 d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1
.ends
