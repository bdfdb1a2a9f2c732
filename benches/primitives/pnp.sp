VBE difference of the 1:8 pnp_05v5 array

* Load models and the cell
* signoff replaces both with its corner and the extracted cell, and sets vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/pnp_w3p40_1x8.spice
.option gmin=1e-15

* Place the array with base and collector on ground
xpnp e1 e8 0 0 pnp_w3p40_1x8

* Force equal currents from the supply into both emitters
* 20 nA is the current of each branch of the stage's PTAT core. The error
* grows as the current falls, because base recombination takes a larger share
* of the emitter current, so the core's own current is the case to judge.
* The sources are ideal, so the figure does not move with the supply.
.param i_branch=20n
vdd vdd 0 {vdd}
ie1 vdd e1 dc {i_branch}
ie8 vdd e8 dc {i_branch}

* Read the run's temperature in C
btemperature temperature 0 v = temper

.control
set num_threads=1

* Compare the VBE difference with (kT/q) ln 8
* k/q is taken from the 2019 SI values of k and q.
op
echo case 1:8 array
let thermal_voltage = 8.617333262e-5*(v(temperature) + 273.15)
let dvbe_err_pct = 100*((v(e1) - v(e8))/(thermal_voltage*ln(8)) - 1)
print dvbe_err_pct
.endc

.end
