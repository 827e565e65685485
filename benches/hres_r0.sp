two rnet16_follower and rnet16_hres_half pairs on rnet16_bias, small-signal resistance from two operating points at -1 and +1 mV
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.2
.param ireff=80n
.param irefg=40n

xbias vdd 0 ireff vbp hoff hoff_n irefg rnet16_bias
xfollowerleft vdd 0 na outa vga ireff vbp rnet16_follower
xleft vdd 0 na mla mra vga outa hoff hoff_n rnet16_hres_half
xfollowerright vdd 0 nb outb vgb ireff vbp rnet16_follower
xright vdd 0 nb mlb mrb vgb outb hoff hoff_n rnet16_hres_half
vsupply vdd 0 {vdd}
ireference vdd ireff {ireff}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
vcommon common 0 0.3
vacross across 0 0
eleft na common across 0 0.5
eright nb common across 0 -0.5
vmid mra mlb 0

.control
set num_threads=1

* each op starts a new plot, so the first point is carried over in control variables
alter vacross dc = -1m
op
let across = v(na) - v(nb)
let through = i(vmid)
set low_v = "$&across"
set low_i = "$&through"
alter vacross dc = 1m
op
let r0_op_mohm = 1e-6 * (v(na) - v(nb) - $low_v) / (i(vmid) - $low_i)
print r0_op_mohm
.endc
.end
