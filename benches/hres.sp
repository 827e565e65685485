two rnet16_follower and rnet16_hres_half pairs on rnet16_bias, resistor current over -50 to +50 mV around 0.30 V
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

* both nodes move by half the voltage across the resistor, so their mean stays at 0.30 V
vcommon common 0 0.3
vacross across 0 0
eleft na common across 0 0.5
eright nb common across 0 -0.5
vmid mra mlb 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* normal, then switched off with HOFF at the supply; 2 mV steps, because every point of these sweeps takes
* gmin stepping and the mismatch row runs the deck 30 times
dc vacross -50m 50m 2m
wrdata hres.txt v(na) v(nb) i(vmid)
let high = v(vdd)[0]
alter vhoff dc = $&high
dc vacross -50m 50m 2m
wrdata hres.txt v(na) v(nb) i(vmid)
.endc
.end
