rnet16_follower with its resistor half on rnet16_bias, transconductance of a pair side, a source stack, a sink stack and the tail at an input of 0.30 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* signoff supplies the cells, with the follower's parts in its schematic, so the deck includes none of its own
.param vdd=1.2
.param ireff=80n
.param irefg=40n

xbias vdd 0 ireff vbp hoff hoff_n irefg rnet16_bias
xdut vdd 0 n out vg ireff vbp rnet16_follower
xhalf vdd 0 n n n vg out hoff hoff_n rnet16_hres_half
vsupply vdd 0 {vdd}
vn n 0 0.3
ireference vdd ireff {ireff}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
cload out 0 1p

* the fingers of a source stack share one gate, so their gm do not add up. this
* copy of the F1 stack is held at the operating point by its own sources, which
* lets its gate move without moving VBP of the follower.
xstack stack_drain stack_gate vdd vdd rnet16_follower_source
vstack_drain stack_drain 0 0.9
vstack_gate stack_gate 0 0.7

* the same for the sink stack from D1 on IREFF, and for the tail from T with its gate on D1
xsink sink_drain sink_gate 0 0 rnet16_follower_sink
vsink_drain sink_drain 0 0.4
vsink_gate sink_gate 0 0.3
xtail tail_drain tail_gate 0 0 rnet16_follower_tail
vtail_drain tail_drain 0 0.1
vtail_gate tail_gate 0 0.4

.control
set num_threads=1

* the @m names hold only with --schematic, because extraction renumbers the devices
op

* pair side on N, six fingers
let gm_pair = @m.xdut.xp.xa0_0.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xdut.xp.xa3_0.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xdut.xp.xa4_0.msky130_fd_pr__nfet_03v3_nvt[gm]
let gm_pair = gm_pair + @m.xdut.xp.xa7_0.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xdut.xp.xa8_0.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xdut.xp.xa11_0.msky130_fd_pr__nfet_03v3_nvt[gm]
let id_pair = @m.xdut.xp.xa0_0.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xdut.xp.xa3_0.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xdut.xp.xa4_0.msky130_fd_pr__nfet_03v3_nvt[id]
let id_pair = id_pair + @m.xdut.xp.xa7_0.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xdut.xp.xa8_0.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xdut.xp.xa11_0.msky130_fd_pr__nfet_03v3_nvt[id]

* bias lines
let ireff_v = v(ireff)
let vbp_below_vdd = v(vdd) - v(vbp)
let d1_v = v(xdut.d1)
let t_v = v(xdut.t)
set ireff_v = $&ireff_v
set vbp_below_vdd = $&vbp_below_vdd
set d1_v = $&d1_v
set t_v = $&t_v

* tail current, the sink on D1 and the source and cascode on F1
let id_tail = @m.xdut.xt.xa0_0.msky130_fd_pr__nfet_01v8_lvt[id]
let id_sink = @m.xdut.xk1.xa0_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xk1.xa1_0.msky130_fd_pr__nfet_01v8_lvt[id]
let id_source = abs(@m.xdut.xs1.xa0_0.msky130_fd_pr__pfet_01v8_lvt[id])
let id_fold = abs(@m.xdut.xc1.xa0_0.msky130_fd_pr__pfet_01v8_lvt[id])

* the dc runs below start new plots, so these are kept as variables
let gm_pair_ns = 1e9 * gm_pair
let id_pair_na = 1e9 * id_pair
let id_tail_na = 1e9 * id_tail
let id_sink_na = 1e9 * id_sink
let id_source_na = 1e9 * id_source
let id_fold_na = 1e9 * id_fold
set gm_pair_ns = $&gm_pair_ns
set id_pair_na = $&id_pair_na
set id_tail_na = $&id_tail_na
set id_sink_na = $&id_sink_na
set id_source_na = $&id_source_na
set id_fold_na = $&id_fold_na

* source stack copy at the nodes of the F1 stack, gate 0.5 mV either side of VBP
let drain_held = v(xdut.f1)
let gate_low = v(vbp) - 0.5m
let gate_high = v(vbp) + 0.5m
set drain_held = $&drain_held
set gate_low = $&gate_low
set gate_high = $&gate_high

* sink stack copy at D1, gate 0.5 mV either side of IREFF
let sink_low = v(ireff) - 0.5m
let sink_high = v(ireff) + 0.5m
set sink_low = $&sink_low
set sink_high = $&sink_high

* tail copy at T, gate 0.5 mV either side of D1
let tail_low = v(xdut.d1) - 0.5m
let tail_high = v(xdut.d1) + 0.5m
set tail_low = $&tail_low
set tail_high = $&tail_high

alter vstack_drain dc = $drain_held
dc vstack_gate $gate_low $gate_high 0.5m
let id_stack = i(vstack_drain)
let gate = v(stack_gate)
let last = length(gate) - 1
let gm_source_ns = 1e9 * abs(id_stack[last] - id_stack[0]) / (gate[last] - gate[0])
let id_copy_na = 1e9 * abs(id_stack[1])
set gm_source_ns = $&gm_source_ns
set id_copy_na = $&id_copy_na

alter vsink_drain dc = $d1_v
dc vsink_gate $sink_low $sink_high 0.5m
let id_sink_stack = i(vsink_drain)
let sink_gate_swept = v(sink_gate)
let sink_last = length(sink_gate_swept) - 1
let gm_sink_ns = 1e9 * abs(id_sink_stack[sink_last] - id_sink_stack[0]) / (sink_gate_swept[sink_last] - sink_gate_swept[0])
let id_sink_copy_na = 1e9 * abs(id_sink_stack[1])
set gm_sink_ns = $&gm_sink_ns
set id_sink_copy_na = $&id_sink_copy_na

alter vtail_drain dc = $t_v
dc vtail_gate $tail_low $tail_high 0.5m
let id_tail_stack = i(vtail_drain)
let tail_gate_swept = v(tail_gate)
let tail_last = length(tail_gate_swept) - 1
let gm_tail_ns = 1e9 * abs(id_tail_stack[tail_last] - id_tail_stack[0]) / (tail_gate_swept[tail_last] - tail_gate_swept[0])
let id_tail_copy_na = 1e9 * abs(id_tail_stack[1])

let gm_pair_ns = $gm_pair_ns
let gm_source_ns = $gm_source_ns
let gm_sink_ns = $gm_sink_ns
let ireff_v = $ireff_v
let vbp_below_vdd = $vbp_below_vdd
let d1_v = $d1_v
let t_v = $t_v
let id_copy_na = $id_copy_na
let id_sink_copy_na = $id_sink_copy_na
let id_pair_na = $id_pair_na
let id_tail_na = $id_tail_na
let id_sink_na = $id_sink_na
let id_source_na = $id_source_na
let id_fold_na = $id_fold_na
print gm_pair_ns gm_source_ns gm_sink_ns gm_tail_ns
print id_pair_na id_tail_na id_source_na id_copy_na id_sink_na id_sink_copy_na id_tail_copy_na id_fold_na
print ireff_v vbp_below_vdd d1_v t_v
.endc
.end
