rnet16_follower with its resistor half on rnet16_bias, tracking and headroom, input swept from 0.20 to 0.40 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* signoff supplies the cells, schematic or extracted, so the deck includes none of its own
.param vdd=1.2
.param ireff=80n
.param irefg=40n

xbias vdd 0 ireff vbp hoff hoff_n irefg rnet16_bias
xdut vdd 0 n out vg ireff vbp rnet16_follower
* the node's resistor half, whose Td carries the output branch's 10 nA from VG to OUT, with ML and MR on N
xhalf vdd 0 n n n vg out hoff hoff_n rnet16_hres_half
vsupply vdd 0 {vdd}
vn n 0 0.3
ireference vdd ireff {ireff}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
cload out 0 1p

.control
set num_threads=1

* tracking of the follower, which is also that of the resistor half's bias, whose X is OUT
dc vn 0.2 0.4 0.005
let out_minus_in_mv = 1000 * vecmax(abs(v(out) - v(n)))
print out_minus_in_mv
let supply_na = -1e9 * i(vsupply)
let supply_least = vecmin(supply_na)
let supply_most = vecmax(supply_na)
echo "supply and reference current from $&supply_least to $&supply_most nA"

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
