rnet16_follower with its resistor half on rnet16_bias, 50 mV steps on the input from 0.20, 0.30 and 0.35 V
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
vn base 0 0.3
vstep n base pulse(0 50m 5u 10n 10n 1 2)
ireference vdd ireff {ireff}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
cload out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* each level has its own transient from its own operating point
* the pair's gm of about 0.5 uS on 1 pF gives near 2 us, so OUT comes within 1 mV of its
* final value about 8 us after the step, and the step script wants that within the first
* half of the 70 us that follow, which leaves room for a corner four times slower
foreach level 0.20 0.30 0.35
  alter vn dc = $level
  tran 10n 75u 0 50n
  wrdata step.txt v(n) v(out)
end
.endc
.end
