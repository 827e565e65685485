.subckt rnet16_bias VDD VSS IREFF VBP IREFR HOFF IREFG
Xreference IREFF VSS VSS {{ parts.reference }}
Xsink VBP IREFF VSS VSS {{ parts.sink }}
Xdiode VBP VDD VDD {{ parts.diode }}
Xresistor_diode IREFR VSS VSS {{ parts.resistor_diode }}
Xswitch IREFR HOFF VSS VSS {{ parts.switch }}
Xinput_diode IREFG VSS VSS {{ parts.input_diode }}
Xground VSS {{ parts.ground }}
Xsupply VDD {{ parts.supply }}
.ends rnet16_bias
