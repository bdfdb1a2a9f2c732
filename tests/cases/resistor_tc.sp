Temperature coefficient of the res_xhigh_po string

* Load the tt card with the lines that signoff writes at the head of a run
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 gmin=1e-15

* Set the temperature
* tests/resistor_tc.test replaces this line with each temperature in turn.
.temp 27

* Place one 0.35 by 100 um segment of the kit
* At tt the card gives 2000 (100 - 0.0592) / 0.271152 ohm of body and two
* heads of 111.947 ohm, 737.381 kOhm in all.
xkit kit 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
vkit kit 0 0.1

* Place a plain resistor with the card's body coefficients
* The card's resbody model has tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 /K and
* tc2 = 2.7e-6 /K^2 at tnom 25. The value is the kit segment's, taken at 25 C.
.model card_body r tc1=-2.47e-3 tc2=2.7e-6 tnom=25
rplain plain 0 card_body r=737.4k
vplain plain 0 0.1

* Place the same resistor with a value written in terms of its voltage
* The card writes its body this way, for the voltage and substrate terms.
rvoltage voltage 0 card_body r={737.4k*(1 + 0*v(voltage))}
vvoltage voltage 0 0.1

.control
set num_threads=1

* Read both resistances in kOhm
op
echo case kit string
let kit_kohm = v(kit)/(-i(vkit))/1000
print kit_kohm
echo case plain resistor
let plain_kohm = v(plain)/(-i(vplain))/1000
print plain_kohm
echo case voltage-dependent resistor
let voltage_kohm = v(voltage)/(-i(vvoltage))/1000
print voltage_kohm
.endc

.end
