* Modes case, garbled stage

* The output chains of both sides name a device that the kit lacks, so the run must fail.

.subckt array_nfet_1x1_garbled d g s b
X0 d g s b nokit_nfet_01v8 w=0.42 l=10
.ends array_nfet_1x1_garbled

.subckt preamp vdd vss in out en hold fast
xgm3_chain_a gm3_top_a vdd vss vss array_nfet_1x1_garbled
xgm3_chain_b in vdd vss vss array_nfet_1x1_garbled
.ends preamp
