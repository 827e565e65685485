rnet16_follower rebuilt from its parts with its resistor half on rnet16_bias, tail loop gain broken at the tail gate, input at 0.30 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* the follower's parts come from its schematic, so this study runs with --schematic only
.include build/spice/rnet16_follower.spice
.param vdd=1.2
.param ireff=80n
.param irefg=40n

xbias vdd 0 ireff vbp hoff hoff_n irefg rnet16_bias
xhalf vdd 0 n n n vg out hoff hoff_n rnet16_hres_half
vsupply vdd 0 {vdd}
vn n 0 0.3 ac 0
ireference vdd ireff {ireff}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
cload out 0 1p

* the follower as in its schematic, with the tail gate on TG in place of D1
xp f1 f2 n out t 0 rnet16_follower_pair
xs1 f1 vbp vdd vdd rnet16_follower_source
xs2 f2 vbp vdd vdd rnet16_follower_source
xc1 d1 vbp f1 vdd rnet16_follower_cascode
xc2 vg vbp f2 vdd rnet16_follower_cascode
xk1 d1 ireff 0 0 rnet16_follower_sink
xk2 out ireff 0 0 rnet16_follower_sink
xt t tg 0 0 rnet16_follower_tail
xm vdd d1 vdd vdd rnet16_follower_cap

* a replica of the tail on D1 gives D1 the tail's gate load, with its drain following T
erep trep 0 t 0 1
xr trep d1 0 0 rnet16_follower_tail

* the loop is closed for the operating point through the inductor and opened for ac, driven on TG
lbreak d1 tg 1e9
cbreak tg inject 1
vinject inject 0 0 ac 1

.control
set num_threads=1
op
ac dec 20 10 1e9
let loop = -v(d1) / v(tg)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_db = 0
meas ac phase_unity find loop_phase at = unity
meas ac low_db find loop_db at = 10
let tail_ugf_khz = unity / 1k
let tail_phase_margin_deg = 180 + phase_unity
print tail_ugf_khz tail_phase_margin_deg low_db
.endc
.end
