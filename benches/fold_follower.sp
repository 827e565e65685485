rnet16_follower with its resistor half on rnet16_bias, fold current of both sides, input swept from 0.20 to 0.40 V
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

* the fold script reads these tables with the headroom script's reader
foreach level 0.20 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40
  alter vn dc = $level
  op
  echo "headroom point $level"
  show m : vgs vds vth id
  echo "headroom point end"
end
.endc
.end
