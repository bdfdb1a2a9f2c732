* Pair bench case, garbled netlist

* The second side names a device that the kit lacks, so the run must fail.

.subckt pair_pfet_4_w10_l10 d1 d2 g1 g2 s b
X0 d1 g1 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X1 d1 g1 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X2 d1 g1 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X3 d1 g1 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X4 d2 g2 s b nokit_fd_pr__pfet_01v8 w=10 l=10
X5 d2 g2 s b nokit_fd_pr__pfet_01v8 w=10 l=10
X6 d2 g2 s b nokit_fd_pr__pfet_01v8 w=10 l=10
X7 d2 g2 s b nokit_fd_pr__pfet_01v8 w=10 l=10
.ends pair_pfet_4_w10_l10
