* Matching constants of the kit without the pfet line, for the offset test
.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom}
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
