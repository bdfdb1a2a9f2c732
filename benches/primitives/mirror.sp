Division of the 1:8 mirror of the 28-by-1 and 7-by-2 arrays

* Load models and cells
* signoff replaces both with its corner and the extracted cells, and sets vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/mirror_nfet_28x1_7x2_w2_l1.spice
.include ../../build/netlist/mirror_pfet_28x1_7x2_w2_l1.spice
.option gmin=1e-15

* Place the cells under test
xnmirror nin nout 0 0 mirror_nfet_28x1_7x2_w2_l1
xpmirror pin pout vdd vdd mirror_pfet_28x1_7x2_w2_l1
vdd vdd 0 {vdd}

* Set the input current
* Weak inversion at the stage's divider current, 150 pA in each of the 28
* input units.
.param i_unit=150p
.param i_in={28*i_unit}

* Force the nfet input and hold its output at the input voltage
inmirror 0 nforce dc {i_in}
vnin nforce nin 0
enhold nhold 0 nin 0 1
vnout nhold nout 0

* Pull the pfet input and hold its output at the input voltage
ipmirror pforce 0 dc {i_in}
vpin pin pforce 0
ephold phold 0 pin 0 1
vpout pout phold 0

.control
set num_threads=1

* Measure in weak inversion
op
echo case nfet weak inversion
let division_err_pct = 100*(i(vnin)/i(vnout)/8 - 1)
print division_err_pct
echo case pfet weak inversion
let pfet_division_err_pct = 100*(i(vpin)/i(vpout)/8 - 1)
print pfet_division_err_pct
.endc

.end
