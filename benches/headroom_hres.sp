rnet16_hres_half on rnet16_bias, tracking and headroom of the bias amplifier, node swept from 0.20 to 0.40 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/rnet16_bias.spice
.include build/spice/rnet16_hres_half.spice
.param vdd=1.2
.param ireff=80n
.param irefr=100n
.param irefg=40n

xbias vdd 0 ireff vbp irefr hoff irefg rnet16_bias
xdut half 0 n ml mr irefr hoff rnet16_hres_half
vsupply vdd 0 {vdd}
vhalf half 0 {vdd}
ireference vdd ireff {ireff}
iresistor vdd irefr {irefr}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
vn n 0 0.3

.control
set num_threads=1

* tracking of the Td source, and the supply of the half alone
dc vn 0.2 0.4 0.005
let amp_tracking_mv = 1000 * vecmax(abs(v(xdut.x) - v(n)))
print amp_tracking_mv
let half_na = -1e9 * i(vhalf)
let amp_supply_na = vecmax(half_na)
let amp_supply_least_na = vecmin(half_na)
print amp_supply_na amp_supply_least_na

* operating points for the margins
foreach level 0.20 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40
  alter vn dc = $level
  op
  echo "headroom point $level"
  show m : vgs vds vth id
  echo "headroom point end"
end
.endc
.end
