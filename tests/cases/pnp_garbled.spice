* pnp bench case, garbled netlist

* The devices name a model that the kit lacks, so the run must fail.

.subckt pnp_w3p40_1x8 e1 e8 b c
X0 c b e1 nokit_fd_pr__pnp_05v5_W3p40L3p40
X1 c b e8 nokit_fd_pr__pnp_05v5_W3p40L3p40
X2 c b e8 nokit_fd_pr__pnp_05v5_W3p40L3p40
X3 c b e8 nokit_fd_pr__pnp_05v5_W3p40L3p40
X4 c b e8 nokit_fd_pr__pnp_05v5_W3p40L3p40
X5 c b e8 nokit_fd_pr__pnp_05v5_W3p40L3p40
X6 c b e8 nokit_fd_pr__pnp_05v5_W3p40L3p40
X7 c b e8 nokit_fd_pr__pnp_05v5_W3p40L3p40
X8 c b e8 nokit_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_w3p40_1x8
