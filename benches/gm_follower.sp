rnet16_follower on rnet16_bias, transconductance of a pair side, a source stack and a mirror stack at an input of 0.30 V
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
vn n 0 0.3
ireference vdd ireff {ireff}
iresistor vdd irefr {irefr}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
cload out 0 1p

* the fingers of a source stack share one gate, so their gm do not add up. this
* copy of the F1 stack is held at the operating point by its own sources, which
* lets its gate move without moving VBP of the follower.
xstack stack_drain stack_gate vdd vdd rnet16_follower_source
vstack_drain stack_drain 0 0.9
vstack_gate stack_gate 0 0.7

* the same for the mirror's diode stack, two rows in series, with a copy of the
* mirror's lower row in place of the upper one because the diode row ties its
* gate to its drain
xmirror_upper mirror_drain mirror_gate mirror_middle 0 rnet16_follower_mirror_low
xmirror_lower mirror_middle mirror_gate 0 0 rnet16_follower_mirror_low
vmirror_drain mirror_drain 0 0.5
vmirror_gate mirror_gate 0 0.5

.control
set num_threads=1

* the @m names hold only with --schematic, because extraction renumbers the devices
op

* pair side on N, six fingers
let gm_pair = @m.xdut.xpair.xa0_0.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xdut.xpair.xa3_0.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xdut.xpair.xa4_0.msky130_fd_pr__nfet_03v3_nvt[gm]
let gm_pair = gm_pair + @m.xdut.xpair.xa7_0.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xdut.xpair.xa8_0.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xdut.xpair.xa11_0.msky130_fd_pr__nfet_03v3_nvt[gm]
let id_pair = @m.xdut.xpair.xa0_0.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xdut.xpair.xa3_0.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xdut.xpair.xa4_0.msky130_fd_pr__nfet_03v3_nvt[id]
let id_pair = id_pair + @m.xdut.xpair.xa7_0.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xdut.xpair.xa8_0.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xdut.xpair.xa11_0.msky130_fd_pr__nfet_03v3_nvt[id]

* bias lines
let ireff_v = v(ireff)
let vbp_below_vdd = v(vdd) - v(vbp)
let irefr_v = v(irefr)
set ireff_v = $&ireff_v
set vbp_below_vdd = $&vbp_below_vdd
set irefr_v = $&irefr_v

* mirror diode current and the cascode on F1
let id_mirror = @m.xdut.xdiode_high.xa0_0.msky130_fd_pr__nfet_01v8_lvt[id]
let id_source = abs(@m.xdut.xsource1.xa0_0.msky130_fd_pr__pfet_01v8_lvt[id])
let id_fold = abs(@m.xdut.xcascode1.xa0_0.msky130_fd_pr__pfet_01v8_lvt[id])

* the dc below starts a new plot, so these are kept as variables
let gm_pair_ns = 1e9 * gm_pair
let id_pair_na = 1e9 * id_pair
let id_source_na = 1e9 * id_source
let id_mirror_na = 1e9 * id_mirror
let id_fold_na = 1e9 * id_fold
set gm_pair_ns = $&gm_pair_ns
set id_pair_na = $&id_pair_na
set id_source_na = $&id_source_na
set id_mirror_na = $&id_mirror_na
set id_fold_na = $&id_fold_na

* source stack copy at the nodes of the F1 stack, gate 0.5 mV either side of VBP
let drain_held = v(xdut.f1)
let gate_low = v(vbp) - 0.5m
let gate_high = v(vbp) + 0.5m
set drain_held = $&drain_held
set gate_low = $&gate_low
set gate_high = $&gate_high
alter vstack_drain dc = $drain_held
dc vstack_gate $gate_low $gate_high 0.5m
let id_stack = i(vstack_drain)
let gate = v(stack_gate)
let last = length(gate) - 1
let gm_source_ns = 1e9 * abs(id_stack[last] - id_stack[0]) / (gate[last] - gate[0])
let id_copy_na = 1e9 * abs(id_stack[1])
set gm_source_ns = $&gm_source_ns
set id_copy_na = $&id_copy_na

* mirror stack copy at D1, gate 0.5 mV either side of D1
let mirror_held = v(xdut.d1)[0]
let mirror_low = v(xdut.d1)[0] - 0.5m
let mirror_high = v(xdut.d1)[0] + 0.5m
set mirror_held = $&mirror_held
set mirror_low = $&mirror_low
set mirror_high = $&mirror_high
alter vmirror_drain dc = $mirror_held
dc vmirror_gate $mirror_low $mirror_high 0.5m
let id_mirror_stack = i(vmirror_drain)
let mirror_gate_swept = v(mirror_gate)
let mirror_last = length(mirror_gate_swept) - 1
let gm_mirror_ns = 1e9 * abs(id_mirror_stack[mirror_last] - id_mirror_stack[0]) / (mirror_gate_swept[mirror_last] - mirror_gate_swept[0])
let id_mirror_copy_na = 1e9 * abs(id_mirror_stack[1])

let gm_pair_ns = $gm_pair_ns
let gm_source_ns = $gm_source_ns
let ireff_v = $ireff_v
let vbp_below_vdd = $vbp_below_vdd
let irefr_v = $irefr_v
let id_copy_na = $id_copy_na
let id_pair_na = $id_pair_na
let id_source_na = $id_source_na
let id_mirror_na = $id_mirror_na
let id_fold_na = $id_fold_na
print gm_pair_ns gm_source_ns gm_mirror_ns
print id_pair_na id_source_na id_copy_na id_mirror_na id_mirror_copy_na id_fold_na
print ireff_v vbp_below_vdd irefr_v
.endc
.end
