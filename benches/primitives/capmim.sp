Ratio of the 1:8 MIM capacitor pair

* Load models and the cell
* signoff replaces both with its corner and the extracted cell, and sets vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/capmim_1_8_w20_l20.spice

* Drive one top plate of each copy and hold every other port
* The source on the bottom plate carries the charge of the driven capacitor
* alone. The source on the driven top plate also carries the charge of the
* coupling to the other top plate. The top plates sit at half the supply,
* and since the card has no voltage term, that bias sets the operating point
* alone.
.param v_top={vdd/2}
xsingle a1_single a2_single b_single capmim_1_8_w20_l20
vsingle_a1 a1_single 0 dc {v_top} ac 1
vsingle_a2 a2_single 0 dc {v_top}
vsingle_b b_single 0 dc 0
xeight a1_eight a2_eight b_eight capmim_1_8_w20_l20
veight_a1 a1_eight 0 dc {v_top}
veight_a2 a2_eight 0 dc {v_top} ac 1
veight_b b_eight 0 dc 0

.control
set num_threads=1

* Read each capacitance at one frequency
ac lin 1 1e6 1e6
let omega = 2*pi*1e6
let single_bottom = mag(i(vsingle_b))/omega
let eight_bottom = mag(i(veight_b))/omega
let single_total = mag(i(vsingle_a1))/omega
let eight_total = mag(i(veight_a2))/omega

* Refuse a pair whose capacitors are missing or open
if single_bottom < 1e-15 | eight_bottom < 1e-15
  echo Error: a capacitor of the pair reads under 1 fF
else
  echo case ratio to the bottom plate
  let ratio_err_pct = 100*(eight_bottom/(8*single_bottom) - 1)
  print ratio_err_pct
  echo case ratio with the top plates coupled
  let total_ratio_err_pct = 100*(eight_total/(8*single_total) - 1)
  print total_ratio_err_pct
end
.endc

.end
