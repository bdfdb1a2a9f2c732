* Bipolar card whose bf names a scale that it does not set, written for the card reader's tests
.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param  dkispp5x = 1.0046e+00
+ dknfpp5x = 1.0009e+00
+ dkisepp5x = 0.745
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c model_5x
.model model_5x pnp level = 1
+ af = 1.30180 kf = 4.9435066e-011
+ bf = '16.603*dkbfpp5x*sw_nw_rs_mult**0.95*(1+mm_bf)'
+ ise = '1.0310e-015*dkisepp5x*(1-mm_bf)'
+ is = '7.1190e-018*dkispp5x / sw_func_rdp*(1+mm_is)'
+ nf = '1.000*dknfpp5x'
+ ne = 1.64
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
