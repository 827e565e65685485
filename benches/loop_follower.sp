rnet16_follower with its resistor half on rnet16_bias, tail loop: D1 after a 1 mV step on N with OUT held at 0.30 V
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
vstep n base pulse(0 1m 1u 1n 1n 1 2)
* OUT held by a source opens the output loop and leaves the tail loop D1, tail, pair, F1, cascode, D1 alone
* (D1 after a 50 mV step on N that OUT follows moves by 0.53 mV net under a transient of 20 mV with 1 pF on OUT at tt, so no percentage of it means anything)
vout out 0 0.3
ireference vdd ireff {ireff}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 8u 0 2n
wrdata loop.txt v(n) v(xdut.d1)
.endc
.end
