* capmim_1_8_w20_l20 with a device that the kit lacks
.subckt capmim_1_8_w20_l20 a1 a2 b
X0 a1 b nokit_cap_mim w=20 l=20
Xb1 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xb2 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xb3 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xb4 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xb5 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xb6 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xb7 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xb8 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends capmim_1_8_w20_l20
