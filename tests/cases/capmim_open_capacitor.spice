* capmim_1_8_w20_l20 whose second capacitor has no units
.subckt capmim_1_8_w20_l20 a1 a2 b
Xa1 a1 b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Rkeep a2 b 1e9
.ends capmim_1_8_w20_l20
