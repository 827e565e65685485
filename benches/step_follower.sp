rnet16_follower on rnet16_bias, 50 mV steps on the input from 0.20, 0.30 and 0.35 V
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
vn base 0 0.3
vstep n base pulse(0 50m 5u 10n 10n 1 2)
ireference vdd ireff {ireff}
iresistor vdd irefr {irefr}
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
