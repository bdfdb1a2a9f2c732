* Pair bench case, second side open

* The second side drains into an open node, so no balance shares the tail current and the run must fail.

.subckt pair_pfet_4_w10_l10 d1 d2 g1 g2 s b
X0 d1 g1 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X1 d1 g1 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X2 d1 g1 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X3 d1 g1 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X4 open g2 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X5 open g2 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X6 open g2 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X7 open g2 s b sky130_fd_pr__pfet_01v8 w=10 l=10
.ends pair_pfet_4_w10_l10
