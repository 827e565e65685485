.subckt rnet16_bias VDD VSS IREFF VBP
Xnmos IREFF VBP VSS VSS {{ parts.nmos }}
Xdiode VBP VDD VDD {{ parts.diode }}
Xground VSS {{ parts.ground }}
Xsupply VDD {{ parts.supply }}
.ends rnet16_bias
