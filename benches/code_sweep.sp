rnet16_input_stage on rnet16_bias, transconductance G from S to N at all 16 codes, N held at 0.30 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/rnet16_input_stage.spice
.param vdd=1.2
.param ireff=80n
.param irefg=40n

xbias vdd 0 ireff vbp hoff hoff_n irefg rnet16_bias
xdut vdd 0 s n irefg b0 b1 b2 b3 rnet16_input_stage
vsupply vdd 0 {vdd}
vs s 0 0.3
vn n 0 0.3
ireference vdd ireff {ireff}
itransconductance vdd irefg {irefg}
vhoff hoff 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set high = $&supply
setplot new
set table = $curplot
let code = vector(16)
let g = 0 * code
setscale code

* G is the current that the stage drives into the held node per volt of S - N, taken over +-10 mV
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = $high * ($index - 2 * floor($index / 2))
  let level1 = $high * (floor($index / 2) - 2 * floor($index / 4))
  let level2 = $high * (floor($index / 4) - 2 * floor($index / 8))
  let level3 = $high * floor($index / 8)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  dc vs 0.29 0.31 0.02
  let {$table}.g[$index] = (i(vn)[1] - i(vn)[0]) / 0.02
end
setplot $table
wrdata code_sweep.txt g
.endc
.end
