Value of the resistor strings

* Load models and the cells
* signoff replaces both with its corner and the extracted cells, and sets vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/resistor_w0p35_r100k.spice
.include ../../build/netlist/resistor_w0p35_r2700k.spice
.include ../../build/netlist/resistor_w0p35_r20000k.spice
.option gmin=1e-15

* Hold the asked values
* The size entries resistor -r 100000, 2700000 and 20000000 -w 0.35 of
* cells/primitives.tcl ask for these values.
.param r_short=100000 r_asked=2700000 r_long=20000000
.csparam r_short={r_short}
.csparam r_asked={r_asked}
.csparam r_long={r_long}

* Place each string with a small voltage across it and its ring at ground
* At 0.1 V the card's voltage and substrate terms move the value by less
* than 1e-4.
.param v_across=0.1
xshort p_short 0 0 resistor_w0p35_r100k
vshort p_short 0 {v_across}
xstring p 0 0 resistor_w0p35_r2700k
vacross p 0 {v_across}
xlong p_long 0 0 resistor_w0p35_r20000k
vlong p_long 0 {v_across}

.control
set num_threads=1

* Measure each value against the asked one
op
echo case 100 kOhm string
let value_100k_err_pct = 100*(v(p_short)/(-i(vshort))/r_short - 1)
print value_100k_err_pct
echo case 2.7 MOhm string
let value_err_pct = 100*(v(p)/(-i(vacross))/r_asked - 1)
print value_err_pct
echo case 20 MOhm string
let value_20000k_err_pct = 100*(v(p_long)/(-i(vlong))/r_long - 1)
print value_20000k_err_pct
.endc

.end
