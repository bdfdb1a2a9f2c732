* Resistor bench case, garbled netlist

* The string names a device that the kit lacks, so the run must fail.

.subckt resistor_w0p35_r2700k p n b
X0 p join1 b nokit_res_xhigh_po_0p35 w=0.35 l=20
X1 join1 n b nokit_res_xhigh_po_0p35 w=0.35 l=20
.ends resistor_w0p35_r2700k
