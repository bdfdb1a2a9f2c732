* capmim_1_8_w20_l20 with its top plates exchanged
.subckt capmim_1_8_w20_l20 a1 a2 b
Xa1 a1 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xa2 a1 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xa3 a1 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xa4 a1 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xa5 a1 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xa6 a1 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xa7 a1 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xa8 a1 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xb1 a2 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends capmim_1_8_w20_l20
