* garbled copy of the res_xhigh_po body model, written for the sizing tests
.model resbody r tc1 = -2.47e-3 tc2 = 2.7e-6 tnom = 25
