* Modes case, side B without its output chain

* The stage has no output chain on side B, so its output current cannot be read and the check must fail.

.subckt array_nfet_1x1_w0p42_l10 d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=10
.ends array_nfet_1x1_w0p42_l10

.subckt preamp vdd vss in out en hold fast
xgm3_chain_a gm3_top_a vdd vss vss array_nfet_1x1_w0p42_l10
.ends preamp
