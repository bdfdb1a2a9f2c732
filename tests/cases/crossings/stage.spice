* Two strings and a plain array under one top cell

.subckt resistor_w0p35_r1000k p n b
X0 p join1 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X1 join1 n b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
.ends resistor_w0p35_r1000k

.subckt resistor_w0p35_r3000k p n b
X0 p join1 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=60
X1 join1 n b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=60
.ends resistor_w0p35_r3000k

.subckt array_nfet_2x1_w2_l1 d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
X1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends array_nfet_2x1_w2_l1

.subckt preamp vdd vss in out en hold fast
xbias_string top bottom vss resistor_w0p35_r1000k
xload out vdd vss array_nfet_2x1_w2_l1
xdegeneration_string source_a source_b vss resistor_w0p35_r3000k
.ends preamp
