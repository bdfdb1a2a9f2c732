* capmim_1_8_w20_l20: common-centroid sky130_fd_pr__cap_mim_m3_1 array of W 20 um, L 20 um units, capacitors of 1 and 8 units, 0.812 and 6.496 pF at tt
.subckt capmim_1_8_w20_l20 a1 a2 b
X0 a1 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X1 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X2 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X3 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X4 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X5 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X6 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X7 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X8 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends capmim_1_8_w20_l20
