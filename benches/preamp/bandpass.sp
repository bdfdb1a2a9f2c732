Bandpass bench of the first stage

* Load models and the stage
* signoff replaces both with its corner and the cells, and sets vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/preamp/preamp.spice
.option gmin=1e-15 rshunt=1e15 gminsteps=0
.param vdd=1.5

* Supply, enable and mode controls
vdd vdd 0 {vdd} ac 0
vss vss 0 0
ven en 0 {vdd}
vhold hold 0 0
vfast fast 0 0

* Sensor, a 550 pF capacitor in series with the source
vs source 0 0 ac 1
csensor source in 550p

xdut vdd vss in out en hold fast preamp

* Start every node at the typical operating point
* With ngspice's gmin stepping, the solver settled at some corners on a false
* point with in at vdd, Gm2's pair sources above vdd and milliamperes flowing
* back into the supply. The options line turns the stepping off and puts
* 1e15 ohm on every node, which adds under 1 fA anywhere. A nodeset on in and
* out alone still let mismatch samples at ss_hh and ff_ll settle on false
* points, so every node of the stage starts at its solved value at tt, 27 C
* and 1.5 V, with the nodes that hang from vdd written relative to it.
.nodeset v(in)=0.394 v(out)=0.407 v(xdut.cascode)=0.537 v(xdut.cgate)={vdd-0.958}
+ v(xdut.ctat_mirror)={vdd-0.808} v(xdut.ctat_tail)=0.259 v(xdut.ctat_top)=0.577
+ v(xdut.emitter1)=0.578 v(xdut.emitter8)=0.523 v(xdut.en_b)=0.000 v(xdut.fast_b)={vdd}
+ v(xdut.gm1_bias)={vdd-0.967} v(xdut.gm1_drain_a)=0.615 v(xdut.gm1_drain_b)=0.615
+ v(xdut.gm1_foot)=0.176 v(xdut.gm1_load)={vdd-1.098} v(xdut.gm1_tail)={vdd-0.305}
+ v(xdut.gm2_bias)={vdd-0.888} v(xdut.gm2_chain_a)=0.236 v(xdut.gm2_drain_a)=0.368
+ v(xdut.gm2_drain_b)=0.370 v(xdut.gm2_foot)=0.176 v(xdut.gm2_source_a)={vdd-0.328}
+ v(xdut.gm2_source_b)={vdd-0.338} v(xdut.gm2_top_a)={vdd-0.811} v(xdut.gm3_bias)={vdd-0.921}
+ v(xdut.gm3_drain_a)=0.293 v(xdut.gm3_drain_b)=0.294 v(xdut.gm3_foot)=0.176
+ v(xdut.gm3_part_a)=0.293 v(xdut.gm3_part_b)=0.294 v(xdut.gm3_source_a)={vdd-0.301}
+ v(xdut.gm3_source_b)={vdd-0.311} v(xdut.gm3_top_a)={vdd-0.617} v(xdut.hold_b)={vdd}
+ v(xdut.pgate)={vdd-0.870} v(xdut.ptat_mirror)={vdd-0.808} v(xdut.ptat_tail)=0.260
+ v(xdut.start)=0.000 v(xdut.start_supply)={vdd} v(xdut.string_top)=0.578 v(xdut.sum)=0.316
+ v(xdut.vref)=0.394 v(xdut.vref_bias)={vdd-0.900} v(xdut.vref_f)=0.393 v(xdut.vref_foot)=0.176

.control
set num_threads=1

* Operating point and supply current
* Write every node of the point to a file before the AC runs, so that the
* post script can refuse a false point.
op
print all > operating_point.txt
let idd_na = -1e9*i(vdd)
let out_dc_mv = 1000*v(out)
let vref_dc_mv = 1000*v(xdut.vref)
let residual_mv = out_dc_mv - vref_dc_mv
let supply = v(vdd)
print idd_na out_dc_mv vref_dc_mv residual_mv

* Gain and both corners from the source
ac dec 100 0.01 1000
let magnitude = abs(v(out))
let peak = vecmax(magnitude)
let gain_db = 20*log10(peak)
let corner_level = peak/sqrt(2)
meas ac f_hp_hz when magnitude=corner_level rise=1
meas ac f_lp_hz when magnitude=corner_level fall=1
let peak_index = 0
let index = 0
while index < length(magnitude)
  if magnitude[index] = peak
    let peak_index = index
  end
  let index = index + 1
end
let peak_hz = real(frequency[peak_index])
print gain_db peak_hz

* Gain from the supply at the same frequency
alter @vs[acmag] = 0
alter @vdd[acmag] = 1
ac dec 100 0.01 1000
let supply_db = 20*log10(abs(v(out)[ac1.peak_index]))
let psrr_db = ac1.gain_db - supply_db
print psrr_db

* Input-referred noise from 0.5 to 7 Hz
alter @vdd[acmag] = 0
alter @vs[acmag] = 1
noise v(out) vs dec 100 0.5 7 1
let noise_uv = 1e6*inoise_total
print noise_uv

* Operating point with Gm3 in its fast mode
* The shift of out between the two modes is what the count leaves on out
* when fast falls.
alter vfast dc = op1.supply
op
print all > fast_point.txt
let out_fast_mv = 1000*v(out)
let idd_fast_na = -1e9*i(vdd)
let shift_mv = out_fast_mv - op1.out_dc_mv
print out_fast_mv idd_fast_na shift_mv
.endc
.end
