* Resistor bench case, garbled netlist

* The 2.7 MOhm string names a device that the kit lacks, so the run must fail.

.subckt resistor_w0p35_r100k p n b
X0 p n b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=15
.ends resistor_w0p35_r100k

.subckt resistor_w0p35_r2700k p n b
X0 p join1 b nokit_res_xhigh_po_0p35 w=0.35 l=20
X1 join1 n b nokit_res_xhigh_po_0p35 w=0.35 l=20
.ends resistor_w0p35_r2700k

.subckt resistor_w0p35_r20000k p n b
X0 p join1 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X1 join1 join2 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X2 join2 join3 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X3 join3 join4 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X4 join4 join5 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X5 join5 join6 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X6 join6 join7 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X7 join7 join8 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X8 join8 join9 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X9 join9 join10 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X10 join10 join11 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X11 join11 join12 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X12 join12 join13 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X13 join13 join14 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X14 join14 join15 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X15 join15 join16 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X16 join16 join17 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X17 join17 join18 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X18 join18 join19 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X19 join19 join20 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X20 join20 join21 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X21 join21 join22 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X22 join22 join23 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X23 join23 join24 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X24 join24 join25 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X25 join25 join26 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X26 join26 join27 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X27 join27 join28 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X28 join28 join29 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X29 join29 join30 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X30 join30 join31 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X31 join31 join32 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X32 join32 join33 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X33 join33 join34 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X34 join34 join35 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X35 join35 join36 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X36 join36 join37 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X37 join37 join38 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X38 join38 join39 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X39 join39 join40 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X40 join40 join41 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X41 join41 join42 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X42 join42 join43 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X43 join43 join44 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X44 join44 join45 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X45 join45 join46 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X46 join46 join47 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X47 join47 join48 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X48 join48 join49 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X49 join49 join50 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X50 join50 join51 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X51 join51 join52 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X52 join52 join53 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X53 join53 join54 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X54 join54 join55 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X55 join55 join56 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X56 join56 join57 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X57 join57 join58 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X58 join58 join59 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X59 join59 join60 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X60 join60 join61 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X61 join61 join62 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X62 join62 join63 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X63 join63 join64 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X64 join64 join65 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X65 join65 join66 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X66 join66 join67 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X67 join67 join68 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X68 join68 join69 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X69 join69 join70 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X70 join70 join71 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X71 join71 join72 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X72 join72 join73 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X73 join73 join74 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X74 join74 join75 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X75 join75 join76 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X76 join76 join77 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X77 join77 join78 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X78 join78 join79 b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
X79 join79 n b sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=30
.ends resistor_w0p35_r20000k
