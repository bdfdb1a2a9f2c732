* resistor_w0p35_r100k: res_xhigh_po string asked 100000 ohm, drawn 100069 ohm, 6 segments of W 0.35 um, L 2.29 um
.subckt resistor_w0p35_r100k p n b
X0 p join1 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.29
X1 join1 join2 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.29
X2 join2 join3 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.29
X3 join3 join4 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.29
X4 join4 join5 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.29
X5 join5 n b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.29
.ends resistor_w0p35_r100k
