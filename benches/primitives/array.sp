Series-parallel equivalence of the 7-by-2 array

* Load models and cells
* signoff replaces both with its corner and the extracted cells, and sets vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/array_nfet_7x2_w2_l1.spice
.include ../../build/netlist/array_nfet_1x1_w2_l1.spice
.include ../../build/netlist/array_pfet_7x2_w2_l1.spice
.include ../../build/netlist/array_pfet_1x1_w2_l1.spice
.option gmin=1e-15

* Place the cells under test
xnarray ngate ngate 0 0 array_nfet_7x2_w2_l1
xnunit nunit nunit 0 0 array_nfet_1x1_w2_l1
xparray pgate pgate vdd vdd array_pfet_7x2_w2_l1
xpunit punit punit vdd vdd array_pfet_1x1_w2_l1
vdd vdd 0 {vdd}

* Set the current per unit
* Weak inversion runs at the stage's divider current, a few nanoamperes over a
* 28-unit array. Strong inversion runs the nfet near an inversion coefficient
* of 100. The pfet runs near 30 there, so that its gate stays above ground at
* 1.5 V and ss.
.param i_weak=150p
.param i_nfet_strong=100u
.param i_pfet_strong=8u
.param strong=0
.param i_nfet={strong ? i_nfet_strong : i_weak}
.param i_pfet={strong ? i_pfet_strong : i_weak}

* Force the nfet array and copy its gate to the unit
inarray 0 nforce dc {3.5*i_nfet}
vnarray nforce ngate 0
encopy ncopy 0 ngate 0 1
vnunit ncopy nunit 0

* Force the pfet array and copy its gate to the unit
iparray pforce 0 dc {3.5*i_pfet}
vparray pgate pforce 0
epcopy pcopy 0 pgate 0 1
vpunit punit pcopy 0

.control
set num_threads=1

* Measure in weak inversion
op
echo case nfet weak inversion
let equivalence_err_pct = 100*(i(vnarray)/(3.5*i(vnunit)) - 1)
print equivalence_err_pct
echo case pfet weak inversion
let pfet_equivalence_err_pct = 100*(i(vparray)/(3.5*i(vpunit)) - 1)
print pfet_equivalence_err_pct

* Measure in strong inversion
alterparam strong=1
reset
op
echo case nfet strong inversion
let equivalence_err_pct = 100*(i(vnarray)/(3.5*i(vnunit)) - 1)
print equivalence_err_pct
echo case pfet strong inversion
let pfet_equivalence_err_pct = 100*(i(vparray)/(3.5*i(vpunit)) - 1)
print pfet_equivalence_err_pct
.endc

.end
