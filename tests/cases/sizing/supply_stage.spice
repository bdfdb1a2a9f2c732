* Small stage for the supply branch tests, written by hand
* A tail of two pfet units and a mirror sit on vdd; a pair, a resistor and a
* pfet whose source is not vdd do not count.
.subckt array_pfet_2x1_w2_l20 d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 w=2 l=20
X1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=20
.ends array_pfet_2x1_w2_l20
.subckt mirror_pfet_1x2_1x2_w2_l20 in out s b
X0 in in i0_1 b sky130_fd_pr__pfet_01v8 w=2 l=20
X1 i0_1 in s b sky130_fd_pr__pfet_01v8 w=2 l=20
X2 out in o0_1 b sky130_fd_pr__pfet_01v8 w=2 l=20
X3 o0_1 in s b sky130_fd_pr__pfet_01v8 w=2 l=20
.ends mirror_pfet_1x2_1x2_w2_l20
.subckt pair_pfet_2_w10_l10 d1 d2 g1 g2 s b
X0 d1 g1 s b sky130_fd_pr__pfet_01v8 w=10 l=10
X1 d2 g2 s b sky130_fd_pr__pfet_01v8 w=10 l=10
.ends pair_pfet_2_w10_l10
.subckt resistor_w0p35 p n b
X0 p n b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
.ends resistor_w0p35
.subckt preamp vdd vss in out en hold fast
xgm1_tail gm1_tail gm1_bias vdd vdd array_pfet_2x1_w2_l20
xgm2_load gm2_top_a out vdd vdd mirror_pfet_1x2_1x2_w2_l20
xvref_feed vref_bias vref vdd vdd array_pfet_2x1_w2_l20
xcore_string string_top pgate vdd vdd array_pfet_2x1_w2_l20
xgm1_pair gm1_drain_a gm1_drain_b vref in gm1_tail gm1_tail pair_pfet_2_w10_l10
xptat_string string_top emitter8 vss resistor_w0p35
.ends preamp
