* run at tt, 1.2 V, 27 C
.temp 27
.include cells.spice
xbias vdd 0 code0 code1 bias rnet16_bias
xdut vdd 0 a bias c out probe
vsupply vdd 0 1.2
va a 0 0.3
vcode0 code0 0 0
vcode1 code1 0 0
.control
foreach code 0 3
  if $code = 3
    alter vcode0 dc = 1.2
    alter vcode1 dc = 1.2
  end
  foreach level 0.20 0.40
    alter va dc = $level
    op
    echo "headroom point $code $level"
    show m : vgs vds vth id
    echo "headroom point end"
  end
end
.endc
.end
