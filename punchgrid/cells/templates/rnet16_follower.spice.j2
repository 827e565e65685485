.subckt rnet16_follower VDD VSS N OUT VG IREFF VBP
Xp F1 F2 N OUT T VSS {{ parts.pair }}
Xs1 F1 VBP VDD VDD {{ parts.source }}
Xs2 F2 VBP VDD VDD {{ parts.source }}
Xc1 D1 VBP F1 VDD {{ parts.cascode }}
Xc2 VG VBP F2 VDD {{ parts.cascode }}
Xk1 D1 IREFF VSS VSS {{ parts.sink }}
Xk2 OUT IREFF VSS VSS {{ parts.sink }}
Xt T D1 VSS VSS {{ parts.tail }}
Xm VDD D1 VDD VDD {{ parts.cap }}
Xground VSS {{ parts.ground }}
Xsupply VDD {{ parts.supply }}
.ends rnet16_follower
