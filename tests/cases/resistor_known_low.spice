* Resistor bench case, 16 segments of W 0.35 um and L 20 um

.subckt resistor_w0p35_r2700k p n b
X0 p join1 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X1 join1 join2 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X2 join2 join3 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X3 join3 join4 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X4 join4 join5 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X5 join5 join6 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X6 join6 join7 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X7 join7 join8 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X8 join8 join9 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X9 join9 join10 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X10 join10 join11 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X11 join11 join12 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X12 join12 join13 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X13 join13 join14 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X14 join14 join15 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
X15 join15 n b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20
.ends resistor_w0p35_r2700k
