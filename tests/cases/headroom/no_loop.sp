* run at tt, 1.2 V, 27 C
.temp 27
.include cells.spice
xdut vdd 0 a b c out probe
vsupply vdd 0 1.2
.control
op
echo "headroom point 0.20"
show m : vgs vds vth id
echo "headroom point end"
.endc
.end
