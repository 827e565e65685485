rnet16_follower with its resistor half on rnet16_bias, OUT when HOFF is released, input at 0.30 V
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
* HOFF asserted at the supply for the operating point, released to 0 V at 2 us
vhoff hoff 0 pulse({vdd} 0 2u 10n 10n 1 2)
cload out 0 1p
* earlier runs needed gmin at 1e-13 for the operating point with HOFF asserted at the cold corners
.option gmin=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 62u 0 20n
wrdata hoff.txt v(hoff) v(out)
.endc
.end
