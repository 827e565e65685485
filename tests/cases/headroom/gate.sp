* run at tt, 1.2 V, 27 C
.temp 27
.include cells.spice
xdut vdd 0 vg pg out h hn a e gated
vsupply vdd 0 1.2
va a 0 0.3
.control
foreach level 0.20 0.40
  alter va dc = $level
  op
  echo "headroom point $level"
  show m : vgs vds vth id
  echo "headroom point end"
end
.endc
.end
