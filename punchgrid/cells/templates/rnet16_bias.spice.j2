.subckt rnet16_bias VDD VSS IREFF VBP HOFF HOFF_N IREFG
Xr IREFF VSS VSS {{ parts.reference }}
Xk VBP IREFF VSS VSS {{ parts.sink }}
Xd VBP VDD VDD {{ parts.diode }}
Xn HOFF_N HOFF VSS VSS {{ parts.inverter_n }}
Xq HOFF_N HOFF VDD VDD {{ parts.inverter_p }}
Xg IREFG VSS VSS {{ parts.input_diode }}
Xground VSS {{ parts.ground }}
Xsupply VDD {{ parts.supply }}
.ends rnet16_bias
