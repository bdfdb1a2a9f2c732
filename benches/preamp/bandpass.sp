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

* Start the operating point near vref
* With ngspice's gmin stepping, the solver settled at some corners on a false
* point with in at vdd, Gm2's pair sources above vdd and milliamperes flowing
* back into the supply. The options line turns the stepping off and puts
* 1e15 ohm on every node, which adds under 1 fA anywhere, and this nodeset
* starts the loop at its own level. Together they found the true point at
* all 42 process, passive, temperature and supply cases that were tried.
.nodeset v(in)=0.4 v(out)=0.4

.control
set num_threads=1

* Operating point and supply current
op
let idd_na = -1e9*i(vdd)
let out_dc_mv = 1000*v(out)
let vref_dc_mv = 1000*v(xdut.vref)
print idd_na out_dc_mv vref_dc_mv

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
.endc
.end
