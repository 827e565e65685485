rnet16_follower on rnet16_bias, offset at an input of 0.30 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/rnet16_bias.spice
.include build/spice/rnet16_follower.spice
.param vdd=1.2
.param ireff=80n
.param irefr=100n
.param irefg=40n

xbias vdd 0 ireff vbp irefr hoff irefg rnet16_bias
xdut vdd 0 n out ireff vbp rnet16_follower
vsupply vdd 0 {vdd}
vn n 0 0.3
ireference vdd ireff {ireff}
iresistor vdd irefr {irefr}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
cload out 0 1p

.control
set num_threads=1
op
let offset_mv = 1000 * (v(out) - v(n))
print offset_mv
.endc
.end
