rnet16_follower with its resistor half on rnet16_bias, loop gain, pair gm and 1 mV step tails at inputs of 0.25, 0.30, 0.35 and 0.40 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* signoff supplies the cells and takes the follower itself out of this file, which is read for the parts that the
* pair copy below needs: an extracted follower has none, and in --schematic runs ngspice only warns of their second definition
.include build/spice/rnet16_follower.spice
.param vdd=1.2
.param ireff=80n
.param irefg=40n

xbias vdd 0 ireff vbp hoff hoff_n irefg rnet16_bias
xdut vdd 0 n out vg ireff vbp rnet16_follower
xhalf vdd 0 n n n vg out hoff hoff_n rnet16_hres_half
vsupply vdd 0 {vdd}
vn base 0 0.35
vstep n base pulse(0 1m 5u 10n 10n 1 2) ac 1
ireference vdd ireff {ireff}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
cload out 0 1p

* a copy of the pair held at the follower's operating point, so that the gm of the N side comes out
* of a gate sweep on the extracted netlist too, where the @m names are gone
xpair_copy copy_f1 copy_f2 copy_n copy_out copy_t 0 rnet16_follower_pair
vcopy_f1 copy_f1 0 0.9
vcopy_f2 copy_f2 0 0.9
vcopy_n copy_n 0 0.35
vcopy_out copy_out 0 0.35
vcopy_t copy_t 0 0.1

* 20 fF on one inner net at a time, 1 aF when unused
cprobe_d1 xdut.d1 0 1a
cprobe_f1 xdut.f1 0 1a
cprobe_f2 xdut.f2 0 1a
cprobe_t xdut.t 0 1a

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

foreach tag 25 30 35 40
  let level = $tag/100
  alter vn dc = $&level
  op

  * pair copy at the operating point, N side swept 0.5 mV either side
  let held_f1 = v(xdut.f1)
  let held_f2 = v(xdut.f2)
  let held_out = v(out)
  let held_t = v(xdut.t)
  let gate_low = level - 0.5m
  let gate_high = level + 0.5m
  alter vcopy_f1 dc = $&held_f1
  alter vcopy_f2 dc = $&held_f2
  alter vcopy_out dc = $&held_out
  alter vcopy_t dc = $&held_t
  dc vcopy_n $&gate_low $&gate_high 0.5m
  let gate = v(copy_n)
  let current = i(vcopy_f1)
  let gm_pair = abs(current[2] - current[0]) / (gate[2] - gate[0])
  let gm_pair_ns = 1e9 * gm_pair
  set gm_pair_ns = $&gm_pair_ns
  echo "gm_pair_ns_$tag = $gm_pair_ns"

  * loop gain of the unity-gain connection, from the closed-loop gain
  ac dec 40 1k 10meg
  let loop = (v(out)/v(n)) / (1 - v(out)/v(n))
  let loop_mag = mag(loop)
  let loop_phase = 180*cph(loop)/pi
  meas ac unity when loop_mag=1
  meas ac phase_unity find loop_phase at=unity
  meas ac mid find loop_mag at=10k
  let unity_khz = unity/1k
  let phase_margin = 180 + phase_unity
  let single_pole_us = 1e6/(2*pi*unity)
  let c_out_pf = 1e3 * $gm_pair_ns/(2*pi*10e3*mid)
  echo "unity_khz_$tag = $&unity_khz"
  echo "phase_margin_$tag = $&phase_margin"
  echo "single_pole_us_$tag = $&single_pole_us"
  echo "c_out_pf_$tag = $&c_out_pf"

  * 1 mV step, its tail from 10 % to 1 % of the step
  tran 10n 30u 0 10n
  let final = v(out)[length(v(out)) - 1]
  let upper = final - 0.1m
  let lower = final - 0.01m
  meas tran t_upper when v(out)=upper cross=last
  meas tran t_lower when v(out)=lower cross=last
  let tail_us = 1e6*(t_lower - t_upper)/ln(10)
  echo "tail_us_$tag = $&tail_us"
  * even steps for a fit of exponentials outside the deck
  linearize v(out)
  wrdata poles.txt v(out)
end

* the same 1 mV step at 0.35 V with 20 fF on one inner net
alter vn dc = 0.35
foreach net d1 f1 f2 t
  alter cprobe_$net = 20f
  tran 10n 30u 0 10n
  let final = v(out)[length(v(out)) - 1]
  let upper = final - 0.1m
  let lower = final - 0.01m
  meas tran t_upper when v(out)=upper cross=last
  meas tran t_lower when v(out)=lower cross=last
  let tail_us = 1e6*(t_lower - t_upper)/ln(10)
  echo "tail_us_35_$net = $&tail_us"
  linearize v(out)
  wrdata probes.txt v(out)
  alter cprobe_$net = 1a
end
.endc
.end
