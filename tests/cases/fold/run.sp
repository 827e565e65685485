* run at tt, 1.2 V, 27 C
.temp 27
.include cells.spice
xdut vdd 0 n out vbp fold
vsupply vdd 0 1.2
vn n 0 0.3
.control
foreach level 0.20 0.40
  alter vn dc = $level
  op
  echo "headroom point $level"
  show m : vgs vds vth id
  echo "headroom point end"
end
.endc
.end
