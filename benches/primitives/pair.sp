Input offset of the Gm1 pfet pair

* Load models and the cell
* signoff replaces both with its corner and the extracted cell, and sets vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/pair_pfet_4_w10_l10.spice
.option gmin=1e-15

* Place the pair with its well on the supply
xpair d1 d2 g1 g2 s vdd pair_pfet_4_w10_l10
vdd vdd 0 {vdd}

* Set the tail current
* Weak inversion at the current of Gm1, 4 nA in each side.
.param i_tail=8n
itail vdd s dc {i_tail}

* Hold the common mode and both drains
* With the gates at 0.6 V the source sits 40 to 180 mV below a 1.5 V supply
* over the corners, and every unit has more than 1 V from source to drain.
vcm g2 0 0.6
vdrains drains 0 0.3
vd1 d1 drains 0
vd2 d2 drains 0

* Drive g1 until the drain currents are equal
* Keep the gain positive, because raising g1 lowers the side-1 current of a
* pfet pair. An operating point finds the same balance with either sign, so
* only a transient would show a wrong one. The gain of 1e12 V/A makes a loop
* gain near 8e4 at 4 nA. The drive is limited to 0.2 V either way, because
* gate leakage gives a second balance with g1 near 10 V, where the operating
* point otherwise lands in about half the mismatch samples.
.param servo_gain=1e12 servo_span=0.2
bservo g1 0 v = v(g2) + servo_span*tanh(servo_gain*(i(vd1) - i(vd2))/servo_span)
.nodeset v(g1)=0.6

.control
set num_threads=1

* Balance the pair
op

* Refuse a pair that does not share the tail current
* An open side or a leak into the well leaves g1 far off with a steady
* reading, which a sigma over the samples would pass.
let half = @itail[dc]/2
if abs(i(vd1)/half - 1) > 0.05 | abs(i(vd2)/half - 1) > 0.05
  echo Error: the drain currents are not half the tail current
else
  echo case pfet weak inversion
  let offset_sigma_mv = 1000*(v(g1) - v(g2))
  print offset_sigma_mv
end
.endc

.end
