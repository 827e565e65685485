rnet16_input_stage on rnet16_bias at code 0, tracking and headroom in unity gain, input swept from 0.20 to 0.40 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/rnet16_input_stage.spice
.param vdd=1.2
.param ireff=80n
.param irefg=40n
.param code=0

xbias vdd 0 ireff vbp hoff hoff_n irefg rnet16_bias
xdut vdd 0 s n irefg b0 b1 b2 b3 rnet16_input_stage
vsupply vdd 0 {vdd}
vs s 0 0.3
ireference vdd ireff {ireff}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
cload n 0 1p

* code bits, bit 0 the smallest leg
vb0 b0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3 b3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}

.control
set num_threads=1

* tracking
dc vs 0.2 0.4 0.005
let out_minus_in_mv = 1000 * vecmax(abs(v(n) - v(s)))
print out_minus_in_mv
let supply_na = -1e9 * i(vsupply)
let supply_least = vecmin(supply_na)
let supply_most = vecmax(supply_na)
echo "supply and reference current from $&supply_least to $&supply_most nA"

* operating points for the margins
foreach level 0.20 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40
  alter vs dc = $level
  op
  echo "headroom point $level"
  show m : vgs vds vth id
  echo "headroom point end"
end
.endc
.end
