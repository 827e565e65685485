.subckt rnet16_follower VDD VSS N OUT IREFF VBP
Xpair F1 F2 N OUT T VSS {{ parts.pair }}
Xsource1 F1 VBP VDD VDD {{ parts.source }}
Xsource2 F2 VBP VDD VDD {{ parts.source_flipped }}
Xcascode1 D1 VBP F1 VDD {{ parts.cascode }}
Xcascode2 OUT VBP F2 VDD {{ parts.cascode }}
Xdiode_high D1 MD VSS {{ parts.mirror_diode }}
Xdiode_low MD D1 VSS VSS {{ parts.mirror_low }}
Xout_high OUT D1 MO VSS {{ parts.mirror_high }}
Xout_low MO D1 VSS VSS {{ parts.mirror_low }}
Xtail T IREFF VSS VSS {{ parts.tail }}
Xground VSS {{ parts.ground }}
Xsupply VDD {{ parts.supply }}
.ends rnet16_follower
