Bench with a sensor in series with its source

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/preamp/preamp.spice
.option gmin=1e-15
.param vdd=1.5

* Supply, enable and mode controls
vdd vdd 0 {vdd} ac 0
vss vss 0 0
ven en 0 {vdd}
vhold hold 0 0
vfast fast 0 0

* Sensor
vs source 0 0 ac 1
csensor source in 550p

xdut vdd vss in out en hold fast preamp
.nodeset v(in)=0.4

.control
op
print v(out)
.endc
.end
