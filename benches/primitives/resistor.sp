Value of the 2.7 MOhm resistor string

* Load models and the cell
* signoff replaces both with its corner and the extracted cell, and sets vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/resistor_w0p35_r2700k.spice
.option gmin=1e-15

* Hold the asked value
* The size entry resistor -r 2700000 -w 0.35 of cells/primitives.tcl asks
* for this value.
.param r_asked=2700000
.csparam r_asked={r_asked}

* Place the string with a small voltage across it and its ring at ground
* At 0.1 V the card's voltage and substrate terms move the value by less
* than 1e-4.
.param v_across=0.1
xstring p 0 0 resistor_w0p35_r2700k
vacross p 0 {v_across}

.control
set num_threads=1

* Measure the value against the asked one
op
echo case 2.7 MOhm string
let value_err_pct = 100*(v(p)/(-i(vacross))/r_asked - 1)
print value_err_pct
.endc

.end
